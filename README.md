# Fathar

Fathar is a power-receiver macro for a millimetre-size wireless neural sensor in
IHP SG13G2. It takes a 915 MHz carrier of 650 to 900 mV amplitude across the pins
RFP and RFN, from a lumped loop antenna, and gives a regulated 1.0 V rail (VREG) of
up to 100 uA, a power-good flag (PG) and a power-down input (PD). It is
hand-written SPICE on the kit's thick-oxide devices, MIM capacitors and poly
resistors.

```
            +--------+   +-----------+  VRECT   +---------+   +-----------+   +-------+
RFP, RFN -->| tuning |-->| rectifier |--------->| limiter |   | reference |-->|  LDO  |--> VREG
            |  C_T   |   | C_P, C_S  |    |     +---------+   |  VREF, IB |   |  C_L  |
            +--------+   +-----------+    +------------------>|           |-->| reset |--> PG
                                                  PD, TRIM -->+-----------+   +-------+
```

## 1. Design

A fixed tuning capacitor resonates the 6.0 nH antenna together with the
rectifier's input capacitance. The rectifier is two self-driven synchronous
stages with inter-stage gate control. Every gate is AC-coupled from the node that
carries its drive phase and bled to a bias node, and each bias comes from a
diode-connected replica of its own device type at a few nA a square, so each
switch sits about 0.15 V below its threshold at the carrier's zero crossing at
every corner. The NMOS replicas are fed from VRECT and the PMOS replicas are
pulled towards VSS, so the switches are biased from the first cycles of a start.
The bias nodes are decoupled to the rails they follow. The stage-2 NMOS sit in an
isolated p-well tied to VD1, which removes their body effect. C_P is 64 pF a side,
and the storage node VRECT holds 83 pF of MIM and 170 pF of thick-oxide gate.

VRECT supplies a shunt limiter (a PMOS and NMOS diode stack mirrored onto the gate
of a shunt NMOS), a MOS-only self-biased reference (VREF about 0.80 V, 4-bit trim, two 200 nA bias sinks and a
settled flag), a capless LDO with a two-stage Miller error amplifier and a PMOS
pass device (W/L 1000, C_L 19.8 pF), and a power-on reset that compares VREG x 0.87
with VREF, gated by the reference's settled flag and by PD.

The cells are listed below.

| Cell | File | Contents |
|---|---|---|
| `fathar_tuning` | `netlist/fathar_tuning.spice` | C_T, two anti-parallel 1.31 pF halves |
| `fathar_rectifier` | `netlist/fathar_rectifier.spice`, drawn by `layout/rectifier.py` | two stages, C_P 2 x 64 pF, C_S 250 pF, gate coupling, bias replicas |
| `fathar_limiter` | `netlist/fathar_limiter.spice` | diode stack, mirror, rhigh pull-down, degenerated shunt NMOS |
| `fathar_reference` | `netlist/fathar_reference.spice` | self-biased core, start-up, trim, bias sinks, READY |
| `fathar_regulator` | `netlist/fathar_regulator.spice` | error amplifier, gate driver, pass device, divider, C_L |
| `fathar_reset` | `netlist/fathar_reset.spice` | divider, comparator with hysteresis, gating, PG driver |

`netlist/fathar.spice` joins them into the subcircuit `fathar`, whose pins are
given in the following table.

| Pin | Direction | Function |
|---|---|---|
| RFP, RFN | analog in | antenna terminals, 650 to 900 mV peak differential |
| VRECT | supply out | storage node and internal supply, 1.2 to 2.2 V specified |
| VREG | supply out | regulated 1.0 V, 10 to 100 uA |
| PG | out | power good, VREG domain |
| PD | in | power-down, active high, VRECT domain |
| TRIM3..TRIM0 | in | reference trim, binary, code 8 nominal, VRECT domain |
| VSS | ground | substrate and return |

## 2. Results

The corners are given in the following table. Block decks feed VRECT at the
corner's supply through 2 kOhm. Carrier benches take their supply from the
rectifier. Mismatch is six fixed-seed samples at tt.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | tt | 1.5 V | 27 C | typical |
| slow_cold | ss | 1.2 V | 0 C | worst case |
| fast_hot | ff | 2.2 V | 70 C | best case |

The figures below come from one clean-clone run of `.ci/run` on commit 2f11bec.
The rows of the carrier benches (`receiver`, `regulation`, `wakeup`, `startup`)
and of `core` come from the extracted rectifier (Magic's netlist with the fingers
joined) with the blocks' schematics. The rows of the block decks come from the
blocks' schematics, with the extracted rectifier as VRECT's load. Rows marked
model are figures of the model, whose parameters come from transistor runs of the
same corner; rows of the `model` bench marked extracted are those transistor
runs, on the extracted rectifier. Worst means the worst corner or mismatch sample for the limit.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| VREG at 700 mV, 100 uA, typical (`receiver`) | 0.97 to 1.03 V | 1.001 V | tt | met |
| VREG at 700 mV, 100 uA (`receiver`) | 0.97 to 1.03 V | 1.015 V | fast_hot | met |
| PG asserted at 700 mV, 100 uA (`receiver`) | at least 0.9 V | 1.001 V | tt | met |
| Efficiency at 700 mV, 100 uA (`receiver`) | at least 30% | 32.5% | fast_hot | met |
| Lowest VREG, 650 mV at 100 uA and 900 mV at 10 uA (`regulation`) | at least 0.97 V | 0.968 V | slow_cold | missed, unsettled point |
| Highest VREG, same points (`regulation`) | at most 1.03 V | 1.016 V | fast_hot | met |
| Ripple on VREG (`regulation`) | at most 10 mV | 4.6 mV | slow_cold | met |
| Lowest VREG over 6 mismatch samples (`regulation`) | at least 0.97 V | 0.990 V | tt sample 6 | met |
| Highest VREG over 6 mismatch samples (`regulation`) | at most 1.03 V | 1.009 V | tt sample 3 | met |
| Wake-up, VREG within 1% (`wakeup`) | at most 5 us | 5.57 us | slow_cold | missed |
| PG after a 650 mV carrier starts (source set for 650 mV at the pins with VRECT held at 1.05 V) (`model`, model) | at most 10 us | 9.98 us | slow_cold | met |
| Model against transistors at 700 mV, 50 uA (`model`, model) | at most 3% | 0.96% | tt | met |
| Power-down current, 2.2 V (`powerdown`) | at most 100 nA | 2.7 nA | fast_hot | met |
| Quiescent current (`quiescent`) | at most 8 uA | 4.08 uA | tt | met |
| LDO phase margin, 10 to 100 uA (`regulator_loop`) | at least 45 deg | 71.8 deg | tt | met |
| Reference start-up (`reference_start`) | at most 5 us | 0.67 us | slow_cold | met |
| Reference drift after trim (`reference`, stretch) | at most 150 ppm/C | 188 ppm/C | slow_cold | missed |
| Reset hysteresis (divider of the schematic, stretch) | at least 50 mV | VREF/16 (50 mV at VREF = 0.80 V) | every corner | missed on a slow ramp in some mismatch samples and at ss, 70 C |
| Core efficiency, extracted rectifier alone (`signoff/rectifier.toml`, `core`) | at least 30% | 32.9% | fast_hot | met |

The design's own rows are listed next.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| VRECT at 650 mV, 100 uA (`regulation`) | at least 1.2 V | 0.979 V | slow_cold | missed |
| PG valid on a supply ramp and a carrier loss (`reset_sequence`) | 0 ns | 188 ns | fast_hot | missed |
| Start from rest to VRECT = 1.05 V at 650 mV (`startup`, `signoff/startup.toml`) | at most 3 us | not reached in 3.2 us (0.75 V) | slow_cold | missed |
| Ladder against free start of the rectifier (`model`, model and extracted) | at most 20% | 6.4% | slow_cold | met |
| Least VREG in the duty-cycled sensor record (`model`, model) | at least 0.97 V | 0.996 V | tt | met |
| PG held through the sensor record (`model`, model) | held | held | every corner | met |
| Limiter clamp at 1 mA (`limiter`) | at most 2.2 V | 2.00 V | slow_cold | met |
| Limiter leakage at 1.35 V (`limiter`) | at most 1 uA | 0.28 uA | fast_hot | met |
| Limiter leakage at 1.5 V, tt (`limiter`) | at most 0.3 uA | 0.13 uA | tt | met |
| Least VREG on 10-100-10 uA steps (`load_step`) | at least 0.87 V | 0.893 V | tt | met |
| LDO DC loop gain (`regulator_loop`) | at least 60 dB | 74.1 dB | slow_cold | met |
| VREG at VRECT 1.00 V, 100 uA (`regulator_loop`) | at least 0.97 V | 0.9935 V | fast_hot | met |
| Settled-point error, receiver | at most 1 mV | 43.2 mV | tt | missed |
| Settled-point amplitude, receiver | at most 1% | 1.15% | slow_cold | missed |
| VRECT drift over the last 100 cycles, receiver | at most 0.25 mV | 2.41 mV | fast_hot | missed |
| Settled-point error, regulation | at most 1 mV | 26.9 mV | fast_hot | missed |
| Settled-point amplitude, regulation | at most 1% | 1.28% | slow_cold | missed |
| VRECT drift over the last 100 cycles, regulation | at most 0.25 mV | 5.0 mV | slow_cold | missed |
| Settled-point error of the wake-up fit points (`wakeup`) | at most 1 mV | 43.9 mV | tt | missed |
| Pin amplitude of the wake-up fit points (`wakeup`) | at most 1% | 1.39% | tt | missed |
| Every ladder rung settled (`model`, extracted) | settled | rung at 0.3 V unsettled | slow_cold | missed |
| Every 700 mV fit hold settled (`model`, extracted) | settled | none of four | tt | missed |
| Pin amplitude of the 700 mV fit holds (`model`, extracted) | at most 1% | 0.85% | tt | met |
| VRECT drift over the last 100 cycles, extracted core alone (`signoff/rectifier.toml`, `core`) | at most 0.25 mV | 0.785 mV | slow_cold | missed |

The planted Miller-capacitor fault is caught at every corner (phase margin 0.9
to 9.1 deg). The planted reference start-up fault has two entries: the model
bench prints PG at 12 us and stops at every corner, which power_good_time
catches, and the `reference_start` deck gives VREF's settling time as the run's
28 us, which reference_startup catches. The drawn core passes DRC and LVS, and
its layout fault is caught by LVS.

At 700 mV and 100 uA the receiver bench gives VRECT of 1.13 to 1.16 V and an
efficiency of 35.3% (tt), 37.5% (slow_cold) and 32.5% (fast_hot). The rectifier's
bias nodes recover over about 1500 carrier cycles after a carrier starts and
follow a step of VRECT only partly, so the benches' settled points are a few
millivolts off, and at slow_cold the 650 mV point was read while VRECT still fell
(doc/failures.rst 1.9). The schematic rectifier with its antenna fixture alone,
held at VRECT after 2500 cycles with 650 mV at the pins, gives 106 uA at
1.047 V (tt), 1.039 V (slow_cold) and 1.024 V (fast_hot, pins at 639 mV),
interpolated between holds at 1.00 and 1.05 V.

From rest, the whole macro reaches VRECT = 1.05 V in 2.64 us at tt, 4.52 us at
slow_cold and 2.02 us at fast_hot, and asserts PG at 5.86, 9.88 and 3.92 us
(`make power-good-corners`, run of commit 2a6a555, in
`signoff/power_good_corners.md`). The model gives PG at 5.89, 9.98 and 3.96 us.
The Monte Carlo of `regulation` at tt (`make montecarlo`, run of commit 2a6a555,
in `signoff/montecarlo.md`) gives VREG from 0.9861 to 1.0102 V over 47 of its 51
runs; four runs stopped in the carrier-off curve on a time step too small, before
those runs were made again from rest where the solver gives up (doc/failures.rst
2.22), and the Monte Carlo has not been run since. Every open item is listed in
`signoff/pending`.

The run took 21.3 min wall and 129.5 CPU-min on this 8-core machine, alone on
it, with the three configurations side by side, within the 30-minute and
150 CPU-min budget. The CPU time moves a good deal between runs of the same
benches, though: on the same day the clean-clone runs of e9f9aaf (the model's
shorter rungs), fa1f2b7 and f0865d5 took 137.4, 160.3 and 153.6 CPU-min
(21.5, 26.1 and 24.8 min), and the one of 28c55f6 took 173 CPU-min (27.6 min),
so the budget is met in two of five runs.
The same bench takes a quarter more CPU time in CI than with two other runs
beside it. A 2-core machine needs about 80 min. The CPU time of each carrier
bench in the run of fa1f2b7, one of the slower runs, is given below, from its
`phases.log`; they add up to 130.0 CPU-min. The decks, the faults, the
extraction and `signoff/rectifier.toml` took the remaining 30 CPU-min.

| Bench | tt | slow_cold | fast_hot | Each mismatch sample |
|---|---|---|---|---|
| `receiver` | 3.2 min | 3.4 min | 3.0 min | |
| `regulation` | 6.7 min | 7.0 min | 6.6 min | 6.3 to 7.2 min |
| `wakeup` | 4.2 min | 4.0 min | 3.4 min | |
| `model` | 9.8 min | 10.3 min | 8.4 min | |
| `startup` | | 19.8 min | | |

Three ways of making the simulator itself cheaper were tried and dropped
(doc/failures.rst 2.23): the KLU solver, larger steps in the carrier-off runs
and a looser truncation-error bound.

## 3. Use

The commands below cover normal work:

| Command | What it does |
|---|---|
| `make receiver` | the whole macro at 700 mV and 100 uA at the typical corner, with its figures |
| `make model` | the model bench of section 6 at the typical corner |
| `make regulation`, `make wakeup` | the other carrier benches at the typical corner |
| `make startup` | the start from rest at slow_cold (`signoff/startup.toml`) |
| `make power-good-corners` | the whole macro from rest to PG at every corner, recorded in `signoff/power_good_corners.md` |
| `make montecarlo` | `regulation` at tt with 50 mismatch samples, each trimmed, recorded in `signoff/montecarlo.md` |
| `make layout`, `make extracted` | the drawn core's GDS and its extracted netlist with the fingers joined, under `build/` |
| `make check` | pytest, the layout and its extraction, then `signoff run` on every configuration in `signoff/` side by side (each log printed whole when all have ended), then the open items |
| `make crossings` | the shortest deck of each block at the corner crossings of `crossings/crossings.toml`, outside CI, with its results in `doc/crossings.rst` |
| `make curves` | VRECT and efficiency of the rectifier and limiter against load at 650, 700 and 900 mV, tt, recorded in `signoff/load_curves.md` |
| `make plots` | the datasheet's PNGs in `doc/` from the runs of `make curves`, `make power-good-corners` and `make check`, with matplotlib |

All of them need ngspice with its shared library, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, KLayout's Python module (`klayout`, from `$PYTHON_EXE`
or PyPI), Magic and Netgen for the extraction, and `signoff`, the project's sign-off
tool. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items in `signoff/pending`, which `make check`
prints.

## 4. Verification

Every row of the specification has a bench in `benches/`, either a plain ngspice
deck or a Python command bench (`receiver`, `regulation`, `wakeup`, `startup`, `model`) that
imports `fathar/` for its carrier runs and measurements. A carrier bench holds the
whole macro in one ngspice session, so that the trim at 27 C and the carrier runs
share one mismatch draw. Its steps are listed below in the order they run.

1. Trim. The carrier is off and VRECT is held at 1.5 V. The blocks wake once, then
   the 16 codes follow in one run, each read over the last 0.5 us of its own 3 us
   dwell. The readings must be monotonic in the code, and the code nearest 1.0 V is
   kept.
2. Carrier-off curve. VRECT steps down from 2.2 V to 0.4 V in one run, and the
   settled supply current of reference, regulator and reset is read at each step.
   Carrier-off runs take steps of at most 20 ns, and one that ngspice gives up is
   made once more from rest (every node at 0 V) with steps of at most 10 ns and
   the same wake-up and dwells.
3. Search. The tuning capacitors, the rectifier and the limiter alone, with VRECT
   held through 20 Ohm, are run in a process of their own. VRECT and the source
   amplitude are searched until the held current equals the curve and the pins
   carry the stated amplitude. This costs about a sixth of the macro a cycle.
4. Final run. The search hands over the voltage of every node of its circuit at
   the last rising zero crossing of the antenna current. The macro is first run
   with the carrier off at the point found, so that the blocks settle, and their
   node voltages are taken too. A new process then loads the macro with both sets
   as initial conditions, the carrier at the handed-over phase and the antenna
   held open for the operating point, and runs 200 cycles: 100 held, then 100 with
   the bench resistor opened. The rectifier's bias nodes need about 1500 cycles
   to recover when a carrier starts from rest, so a final run that switched the
   carrier on would read an unsettled point.

The figures come from the last 50 cycles. The net current into the hold over
cycles 50 to 100, divided by the search's slope, gives `settle_error_mv`, and the
change of mean VRECT from the 50 cycles before gives `drift_mv`. A point that is
not accepted still prints every figure, and its rows fail. Each bench writes the
wall and CPU time of every step to `phases.log` in its run folder.

The `startup` bench starts the macro from rest (every node at 0 V, PD low) on a
650 mV carrier with 10 kOhm at VREG, and stops when VRECT reaches 1.05 V or 3.2 us
after the carrier start. The source amplitude comes from a short held run of the
rectifier at VRECT = 1.05 V. CI judges it at slow_cold, in `signoff/startup.toml`,
a configuration of its own that `make check` runs beside `signoff/fathar.toml`:
at about 18 CPU-min it is the longest single run, and in `fathar.toml` it would
start only after every row of the specification had its runs. The `power_good` bench,
which no row reads, runs the same start until PG rises and records VRECT, READY,
VREG and PG times; `make power-good-corners` runs it at every corner. The measurements in
`fathar/measure.py` have pytest cases on synthetic waveforms in `tests/`.

The block decks feed the reference, LDO and reset from a source through 2 kOhm
onto the rectifier cell and use the reference cell itself, whose trim is placed
at the corner (the code nearest VREF = 0.8 V) in the loop, load-step and reset
decks. Their first operating point comes from a 15 us start-up with the supplies
ramped, because gmin and source stepping do not converge on the reference
together with the LDO. The loop deck seeks each later point by Newton from the
last one, with the transient start where Newton fails. It runs the loads from
100 uA down and stops once a margin is below 45 degrees, so that an unstable
loop, which never settles in a transient start, still gets its margin printed.

The design failures met so far are kept in `doc/failures.rst`, and the review
findings with the run that covers each in `doc/design_review.rst`. The datasheet is
`doc/datasheet.rst`.

## 5. Layout

`layout/rectifier.py` draws `fathar_rectifier` with klayout.db and the kit's
PCells, and `make layout` writes the GDS under `build/`. The two stages are
mirrored about the RFP/RFN axis, C_P is one common-centroid row of sixteen 8 pF
units, and C_S is two blocks of five MIM units with the thick-oxide gate units
under them. The stage-2 NMOS and their replica sit in the kit's isolated p-well.
Every part of N+ Activ outside NWell lies within 20 um of a substrate tie, as the
kit's latch-up rule LU.b asks: each gate unit has a tie along its row and each
stage-2 NMOS one at either end. The kit's DRC deck flags only a shape of N+ Activ
that no tie reaches at all, so `make layout` also reads the rule part by part
with `layout/ties.py`. The core measures 1515 by 530 um. `make extracted` runs Magic's extraction through
`signoff extract` and joins each device's fingers again (`layout/merge.py`),
because the kit's MOS model takes less gate power at 915 MHz from separate
fingers than from one device with the same `ng`. `signoff/fathar.toml` simulates
the rectifier from that netlist in every bench, and `signoff/rectifier.toml`
holds the drawn core to DRC, LVS and the core efficiency row. The picture below
is made from the GDS by `layout/picture.py`.

![Drawn rectifier core](doc/rectifier_layout.png)

## 6. Model

`fathar/model.py` describes the receiver's start from rest and its supply under
a sensor load with a few equations, whose parameters the `model` bench takes
from transistor runs at the same corner. The storage node obeys
C dV/dt = I_rect(V) - I_blocks - I_load. The rectifier's current I_rect(V) is a
ladder of held VRECT below 1.05 V, linear between rungs, and a Thevenin source
above it. At 700 mV the rectifier is the Thevenin source alone, fitted at 10 and
100 uA. The reference, LDO and reset enter through a transistor run of those
blocks on the model's own VRECT, and the events of that run set the
start-up delays. The LDO is then a table of VREG against VRECT at full load, and
PG stays high while VREG stays above the level at which it rose. The loop's step
response is not modelled, since the `load_step` deck holds it.

### 6.1 Fitting

The bench runs the steps below at each corner, in this order.

1. Blocks at rest. Reference, LDO and reset are woken with VRECT held at 1.35 V
   and code 8. If READY, VREG or PG stays below half its level, the bench prints
   `power_good_us` as the 12 us of a run and ends. Otherwise the trim is chosen at
   27 C, and the blocks' settled current and VREG with 10 kOhm at VREG are read
   from 1.35 V down to 0.3 V.
2. Source. The rectifier with its antenna fixture is held at VRECT = 1.05 V for
   1500 cycles, and the source is scaled until the pins carry 650 mV, as in the
   `startup` bench.
3. Storage capacitance. With the carrier off, 20 mV steps of the hold through
   20 Ohm give the small-signal capacitance at VRECT from 0 to 1.3 V.
4. Ladder. From rest and on the source of step 2, VRECT is held at 0, 0.3, 0.6,
   0.8, 0.9, 1.0, 1.05 and 1.15 V in one run. Each rung is read in 50-cycle windows
   until two windows agree within 1 uA or 2%, for at most 1000 cycles. A rung's
   charge is what its step took beyond the rung's last reading, which holds the
   share of the pump capacitors and bias nodes, and the model's storage node takes
   that charge.
   The rungs at 1.05 and 1.15 V give the Thevenin source above the ladder.
5. Blocks on the rise. The blocks run from rest, PD low, with 10 kOhm at VREG and
   VRECT as the model makes it, first from the ladder alone and then less the
   blocks' current of the run before, damped, for up to four runs.
6. Fit at 700 mV. The ladder's run continues at 1.12, 1.16, 1.20 and 1.24 V with
   the source kept at 700 mV at the pins. A parabola through the readings gives
   the transistors' VRECT at any current, the Thevenin source is drawn through
   its values at 10 and 100 uA, and the two are compared at 50 uA.
7. Free start. The rectifier, tuning cell and limiter start from rest on the
   650 mV source with no load, until VRECT reaches 1.05 V or for 2.2 us, and the
   ladder's time to the same level is compared with it.
8. Sensor record. The model plays five 1 ms frames at 700 mV, each with the
   sensor at 10 uA and a 100 uA burst of 100 us, from the idle state.

The small-signal capacitance is 134 to 148 pF below 0.5 V and 262 to 266 pF at
1.0 V, against 83 pF of MIM and 170 pF of gate drawn. With the carrier on, the
ladder's steps take 190 to 215 pF in the first 0.3 V and 297 to 326 pF near 1.0 V.
With the small-signal value the ladder reads the start about a quarter early
(doc/failures.rst 7.1).

### 6.2 Figures

The figures below come from `signoff sim -j 1 --samples 0` runs of the `model`
bench on the rectifier's extracted netlist and the blocks' schematics, on the
tree of commit e102659, the three corners side by side on an otherwise idle
machine. They are figures of the model, except the fit points and the free
start, which are transistor runs of the rectifier alone. The clean-clone run of
section 2 repeats its rows.

| Figure | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| PG after the 650 mV carrier starts (`power_good_us`) | 5.89 us | 9.98 us | 3.96 us | at most 10 us |
| VRECT reaches 1.05 V | 2.64 us | 4.65 us | 2.00 us | |
| READY after that | 1.30 us | 1.90 us | 0.75 us | |
| VREG at 0.9 V after READY | 1.76 us | 3.10 us | 1.04 us | |
| PG after that | 0.19 us | 0.33 us | 0.16 us | |
| Model against transistors at 700 mV, 50 uA (`rectifier_error_pct`) | 0.96% | 0.79% | 0.57% | at most 3% |
| Thevenin source at 700 mV | 1.219 V, 682 Ohm | 1.247 V, 1144 Ohm | 1.213 V, 845 Ohm | |
| Free start of the rectifier | 0.927 V at 2.2 us | 0.525 V at 2.2 us | 1.05 V at 1.97 us | |
| Ladder to the same level | 2.20 us | 2.34 us | 1.95 us | |
| Gap between them (`start_gap_pct`) | 0.02% | 6.4% | 1.0% | at most 20% |
| Least VREG of the sensor record (`duty_vreg_min_v`) | 0.996 V | 0.997 V | 1.011 V | at least 0.97 V |
| PG held over the record (`duty_pg_held`) | yes | yes | yes | held |
| CPU time of the bench | 7.7 min | 8.4 min | 6.7 min | |

The rectifier's cost a cycle, 0.05 to 0.07 CPU-s, sets most of the CPU time: the
runs hold about 7600 (tt), 8800 (slow_cold) and 6800 (fast_hot) carrier cycles.
The same bench takes a fifth to a half more CPU time while the machine carries
other runs.

Each rung ended on two windows within 1 uA or 2%, except the rung at 0.3 V at
slow_cold, which ended at its 1000 cycles 1.06 uA above the window before. At
slow_cold the rungs at 0.3 to 0.8 V took 800 to 1000 cycles. With a cap of 600
cycles they still rose by 1.5 to 3.8 uA a window and the model gave PG at
10.35 us at slow_cold (doc/failures.rst 7.3).
Less the blocks' settled current with 10 kOhm at VREG, the ladder falls short by
15 uA (tt) to 42 uA (slow_cold) near 1.0 V, so a start against that load would
never reach 1.05 V. A start does not meet that load, because the LDO is held off
until READY. The ladder is therefore compared with the free start without load,
and the model takes the blocks' current from their own run.

At slow_cold the model's PG comes 24 ns inside 10 us, and 0.10 us after the
whole macro's `power_good` bench, whose own margin there is 0.12 us. The
blocks' delays agree with that bench within 0.05 us, and the model reaches
VRECT = 1.05 V 0.13 us later than the macro (4.65 against 4.52 us). That bench
gives 5.86, 9.88 and 3.92 us at tt, slow_cold and fast_hot (`make
power-good-corners` on commit 2a6a555). With 100 uA drawn at 650 mV, VRECT at slow_cold keeps falling after PG
on the model, as in the `regulation` bench.

The planted fault `tests/faults/reference_start_by_pd.patch` leaves the
reference without its start-up kick. The bench then ends after the blocks' wake
with `power_good_us` = 12 us at every corner, in 3 to 8 CPU-s, and the
`reference_start` deck gives VREF's settling time as the run's 28 us.
