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
stages with inter-stage gate control: each gate is AC-coupled from the node that
carries its drive phase and bled to a bias one stage away, so each device gets
about one stage voltage of extra drive at the carrier's zero crossing. Two of the
four device types have their bias clamped by a replica near 0.45 V, so the
rectifier does not conduct from VRECT to VSS without a carrier. The stage-1 output
VD1 and the storage node VRECT (250 pF) are internal and external nodes.

VRECT supplies a shunt limiter (a long PMOS sensor driving a shunt NMOS), a MOS-only
self-biased reference (VREF about 0.80 V, 4-bit trim, two 200 nA bias sinks and a
settled flag), a capless LDO with a two-stage Miller error amplifier and a PMOS
pass device (W/L 1000, C_L 19.8 pF), and a power-on reset that compares VREG x 0.87
with VREF, gated by the reference's settled flag and by PD.

The cells are listed below.

| Cell | File | Contents |
|---|---|---|
| `fathar_tuning` | `netlist/fathar_tuning.spice` | C_T, two anti-parallel 1.87 pF halves |
| `fathar_rectifier` | `netlist/fathar_rectifier.spice` | two stages, C_P 2 x 24 pF, C_S 250 pF, gate coupling and bias clamps |
| `fathar_limiter` | `netlist/fathar_limiter.spice` | PMOS sensor, rhigh pull-down, shunt NMOS |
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

The figures below come from one run of `signoff run signoff/fathar.toml` on the
schematic netlists with estimated wire loads. None of them is from an extracted
layout (the drawn core has its own figures in section 2.1), and the model is not
built. Worst means the worst corner (or mismatch sample) for the limit. The carrier benches run the whole macro; the other rows come from
block decks fed from the corner's supply through 2 kOhm onto the rectifier cell.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| VREG at 700 mV, 100 uA, typical (`receiver`) | 0.97 to 1.03 V | 0.998 V | tt | met |
| VREG at 700 mV, 100 uA (`receiver`) | 0.97 to 1.03 V | 0.990 V | slow_cold | met |
| PG asserted at 700 mV, 100 uA (`receiver`) | at least 0.9 V | 0.991 V | slow_cold | met |
| Efficiency at 700 mV, 100 uA (`receiver`) | at least 30% | 39.0% | fast_hot | met |
| Lowest VREG, 650 mV at 100 uA and 900 mV at 10 uA (`regulation`) | at least 0.97 V | 0.769 V | slow_cold | missed |
| Highest VREG, same points (`regulation`) | at most 1.03 V | 1.016 V | fast_hot | met |
| Ripple on VREG (`regulation`) | at most 10 mV | 6.9 mV | slow_cold | met |
| Lowest VREG over 6 mismatch samples (`regulation`) | at least 0.97 V | 0.839 V | tt sample 3 | missed |
| Highest VREG over 6 mismatch samples (`regulation`) | at most 1.03 V | 1.006 V | tt sample 6 | met |
| Wake-up, VREG within 1% (`wakeup`) | at most 5 us | 5.69 us | slow_cold | missed at slow_cold |
| PG after carrier start (model) | at most 10 us | | | not built |
| Model against transistors (model) | at most 3% | | | not built |
| Power-down current, 2.2 V (`powerdown`) | at most 100 nA | 2.5 nA | fast_hot | met |
| Quiescent current (`quiescent`) | at most 8 uA | 4.10 uA | tt | met |
| LDO phase margin, 10 to 100 uA (`regulator_loop`) | at least 45 deg | 70.1 deg | fast_hot | met |
| Reference start-up (`reference_start`) | at most 5 us | 0.66 us | slow_cold | met |
| Reference drift after trim (`reference`, stretch) | at most 150 ppm/C | 188 ppm/C | slow_cold | missed |
| Reset hysteresis (`reset`, stretch) | at least 50 mV | 55.0 mV | slow_cold | met |

The design's own rows are listed next.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| VRECT at 650 mV, 100 uA (`regulation`) | at least 1.2 V | 0.811 V | slow_cold | missed |
| PG valid on a supply ramp and a carrier loss (`reset_sequence`) | 0 ns | 165 ns | slow_cold | missed |
| Least charging current on the start-up ladder (`startup`) | at least 1 uA | 4.9 uA | slow_cold | met |
| Limiter clamp at 1 mA (`limiter`) | at most 2.2 V | 2.12 V | fast_hot | met |
| Limiter leakage at 1.35 V (`limiter`) | at most 1 uA | 0.15 uA | fast_hot | met |
| Least VREG on 10-100-10 uA steps (`load_step`) | at least 0.87 V | 0.882 V | fast_hot | met |
| LDO DC loop gain (`regulator_loop`) | at least 60 dB | 73.9 dB | slow_cold | met |
| Settled-point error, receiver | at most 1 mV | 7.9 mV | fast_hot | missed |
| Settled-point amplitude, receiver | at most 1% | 1.46% | slow_cold | missed |

At 700 mV and 100 uA the receiver bench gives VRECT of 1.085 V (tt), 1.049 V
(slow_cold) and 1.085 V (fast_hot), an efficiency of 44.2%, 48.4% and 39.0%, and
an input of 972 Ohm in parallel with 5.05 pF at tt, for which the source needs
95.9 mV. Three parts were run again after that run, with
`signoff sim` on the same netlists: the limiter deck after its feed was raised from
1 mA to 1.2 mA, so that the limiter itself carries 1 mA beside the rectifier's
leakage; the regulation bench at slow_cold after one carrier-off rest run of the
blocks that fails its operating point was left out of the interpolated curve
instead of stopping the bench; and the wake-up figure at slow_cold, which the
release run printed but the bench had refused on a gmin-stepping warning. Every open item, with its reason, is listed in
`signoff/pending`.

### 2.1 Drawn rectifier core

The rectifier core is drawn by `layout/rectifier.py` with the kit's PCells (figure
`doc/rectifier_layout.png`). The two stages are mirrored about the RFP/RFN axis, and
the stage-2 NMOS and their replica sit in the kit's isolated p-well. C_P is one
common-centroid row of sixteen 73 um MIM units across the axis, and C_S is ten 74.5 um
MIM units in two blocks mirrored about the same axis, with the 35 thick-oxide gate
units of C_S under them. The cell measures 1515 x 530 um (802950 um2).

`signoff/rectifier.toml` holds the core alone to its locked row on Magic's netlist
with the fingers of each transistor joined into one device (`layout/merge.py`), since
the kit's MOS model loses less gate power at 915 MHz when a device is written finger by
finger. The core bench (`benches/core.sp`) drives the pins through the antenna fixture
and the tuning cell at 700 mV with 100 uA of load, and prints the efficiency only where
VRECT moves by less than 1 mV between the last two 50-cycle windows. The figures below
come from `signoff sim` on the extracted netlist.

| Corner | Efficiency | VRECT | Change over the last window | Status |
|---|---|---|---|---|
| tt | 34.6% | 1.156 V | 0.35 mV | met |
| fast_hot | 32.7% | 1.138 V | -0.12 mV | met |
| slow_cold | | 1.153 V, rising | 1.10 mV | no settled point |

At slow_cold the bias nodes settle over thousands of carrier cycles, and VRECT still
moves 1.1 mV a window after the search (the efficiency there reads 36.2%).

LVS matches and DRC reports no violation (`signoff run --only drc,lvs`).

## 3. Use

The commands below cover normal work.

| Command | What it does |
|---|---|
| `make receiver` | the whole macro at 700 mV and 100 uA at the typical corner, with its figures |
| `make layout` | the rectifier core's GDS and the schematic that lvs reads, under `build/` |
| `make extracted` | the core's extracted netlist with joined fingers, for `signoff/rectifier.toml` |
| `make check` | pytest, the layout and its extraction, then `signoff run` on every configuration in `signoff/`, then the open items |

They need ngspice with its shared library, the IHP SG13G2 kit under `$PDK_ROOT`,
Python 3 with NumPy and pytest, KLayout's Python module (`$PYTHON_EXE` if set), and
`signoff`, the project's sign-off tool. Only a
run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is on the list of open items in `signoff/pending`, which `make check`
prints.

## 4. Verification

Every row of the specification has a bench in `benches/` (plain ngspice decks) or
`fathar/benches/` (command benches that run the whole macro on the carrier through
one ngspice session). The carrier benches drive the pins through the antenna
fixture, trim the reference at 27 C in the same session, search the settled VRECT
with the storage node held through a bench resistor, and measure the last 50 of
140 cycles after the resistor is opened. The measurements in `fathar/measure.py`
have pytest cases on synthetic waveforms in `tests/`.

The design failures met so far are kept in `doc/failures.rst`, and the review
findings with the run that covers each in `doc/design_review.rst`.
