.. ===========================================================================
.. failures.rst    Design failures met, with cause and fix
.. ===========================================================================

======================
Fathar design failures
======================

Each entry below is a failure met while the first circuit was designed, with its
cause and the fix that was kept. Figures come from schematic simulations.

1. Rectifier
============

1.1 Rail-biased gates short VRECT without a carrier
---------------------------------------------------

Every rectifier gate was first bled to a rail one stage away (stage-1 NMOS to
VD1, stage-1 PMOS to VSS, stage-2 NMOS to VRECT, stage-2 PMOS to VD1). With the
pins at rest, each device then sits at one stage voltage of gate drive, and the
four device types conduct in series from VRECT to VSS: 0.47 mA at 1.5 V (tt) and
8.8 mA at 2.2 V (fast_hot). Every block bench that feeds VRECT through 2 kOhm
onto the rectifier cell collapsed. The stage-1 NMOS and stage-2 PMOS biases are
now clamped by diode-connected replicas fed through 1 MOhm, which hold their
drive near 0.45 V. The leakage fell to 1.8 uA at 1.5 V (tt) and 6.6 uA at 2.2 V
(fast_hot), at the cost of about 15% of the output current at 1.1 V.

1.2 Clamped biases settled over microseconds
--------------------------------------------

The first replica clamps used 2 MOhm feeds and decoupling to VSS. The bias nodes
see about 5 pF through the gate bleeds, so they settled with a time constant of
10 us, and the rectifier delivered 8 uA at 1.0 V in a 1.5 us run instead of
about 120 uA. Feeds of 1 MOhm with 2 pF to VD1 followed VD1 quickly, but their
DC offset still settled over about 6 us, so a settle search that restarted the
carrier found VRECT 50 mV away from the one it had found before. The feeds are
now 100 kOhm with no decoupling, which settles in about 0.4 us and gives 96 uA
at 1.1 V and 700 mV (tt), against 83 uA before in a run of the same length.

1.3 Stage-2 NMOS biased to VRECT lacks drive
--------------------------------------------

The stage-2 NMOS sits in the substrate with its source at VD1, so its threshold
rises by about 0.15 V. Biased to VRECT, its gate drive at the zero crossing is
only VRECT - VD1 (about 0.55 V), and sweeps with ideal bias sources showed the
output current doubling between 0.6 and 0.8 V of such drive. No bias above
VRECT was found that starts reliably: an unloaded dummy stage with diode lower
switches reached only VRECT + 0.1 V, and one with cross-coupled NMOS lower
switches never charged. The stage-2 NMOS is therefore twice as wide as the
stage-1 NMOS. A PMOS in that place cannot switch, because its gate would need a
swing larger than the node it switches.

1.4 A quarter of the current at 650 mV
--------------------------------------

The first rectifier gave 28 uA at VRECT = 1.00 V, 650 mV and slow_cold, where
106 uA is needed, because every switch sat 0.17 to 0.34 V below its threshold at
the zero crossing. Runs with ideal bias sources on a scratch copy of the switches
(650 mV across the pins from a floating 1 Ohm source, VRECT held) found the most
current with every switch about 0.1 V below threshold: 136 uA at 1.00 V and
slow_cold. The biases now come from diode-connected replicas fed from VRECT and
VD1, the stage-2 NMOS sit in an isolated p-well at VD1, and C_P and the gate
capacitors are larger. With the antenna fixture, the tuning cell and the
limiter, VRECT held at 1.03 V and the source set for 650 mV at the pins, the
rectifier gives 118 uA at slow_cold (124 uA at 656 mV).

1.5 A pump from the pins alone stays near half the swing
--------------------------------------------------------

An auxiliary pump for a bias rail above VRECT was tried first, with three stages
from the pins alone and 0.5 pF pump capacitors. With the stacked NMOS gates
coupled from the opposite pin and bled to their own stage's top, it reached
0.66 V after 3.3 us at slow_cold unloaded, and 0.32 V with 0.5 uA drawn. With
DC cross-coupled stages in isolated p-wells it reached 0.63 V after 2.2 us, and
six times wider devices changed neither figure. At slow_cold the pins give at
most 0.65 V of gate drive, so every device conducts below threshold in both
directions and each stage adds only about half its swing. The pump was dropped.
The isolated stage-2 NMOS has no body effect, and its best bias is then within
0.07 V of VRECT, so its replica is fed from VRECT and no rail above VRECT is
needed.

1.6 Efficiency at 700 mV lost at the gates
------------------------------------------

The first replica-set rectifier, with the switches 1.5 times the first sizes and
4 pF gate capacitors, gave 27.0% at 700 mV and tt in the ``receiver`` bench. The
kit's MOS model absorbs power at a driven gate (15 to 20 uW for a 300 um NMOS
or 450 um PMOS driven 0.3 V peak at 915 MHz, least at 15 to 20 um fingers), so
at fast_hot and 700 mV about 200 uW went into the rectifier with no output
current at all. Biases at the 650 mV optimum also conducted backwards near the
zero crossing at 700 mV. The replicas were made four times wider, which lowers
every bias by about 0.05 V, the gate capacitors went to 3 pF, the switches to
1.35 times the first sizes with 15 um fingers, and C_P to 64 pF a side, which
costs no power. On the fixture run of 1.4 the rectifier gives 36.5% at tt
(120 uA, 1.16 V) and 32.0% at fast_hot (107 uA, 1.14 V), and 118 uA at
650 mV and slow_cold.

1.7 MIM area
------------

The kit's DRC deck holds the MIM area of a chip to 174,800 um2 (MIM.gR). C_S of
250 pF in MIM alone is 166,700 um2. C_S is now 83 pF of MIM and 170 pF of
thick-oxide NMOS gate under and beside the MIM arrays, and the rectifier holds
about 161,000 um2 of MIM.

1.8 A coupling change that cost current
---------------------------------------

Coupling the stage-2 PMOS gates from X and Y instead of the pins, and bleeding
the stage-1 PMOS gates to VSS without their replica, was tried so that the
carrier's start would push those biases towards their replicas' fast side. On
the fixture run of 1.4 it gave 112 uA at slow_cold instead of 124 uA, and 28.7%
at fast_hot, so it was reverted.

1.9 Bias kicks when the carrier starts
--------------------------------------

When the carrier starts from a carrier-off operating point, BN2 and BP2 are
pulled 0.06 to 0.1 V away from their replicas within 50 cycles, and the feeds
of well under a microampere restore them over about 1500 cycles. At tt with
VRECT held at 1.03 V the current reads 36 uA after 50 cycles, 70 uA after 400
and 112 uA after 1500, against 118 uA settled. Four times the decoupling on BN1
and twice its feed changed the recovery by a few percent. Steps of VD1 or VRECT
while the carrier runs are carried only partly by the decoupling (2.16). BN2 is
now decoupled half to VD1 and half to VRECT, so it moves with three quarters of a
VRECT step, as X and Y do. This is not fixed. The carrier benches hand the
rectifier's searched state to the macro instead of starting the macro's carrier
from rest.

The kick comes from the DC levels that the pins and X/Y take with the carrier
off. An operating point with VRECT held at 1.03 V and no carrier leaves the pins
at 0.50 V at tt (0.02 V at slow_cold, 0.57 V at fast_hot), where the leakage of
the stage-1 switches puts them, against a carrier-on mean of about 0.33 V, and
X/Y at VRECT against about 0.85 V. The coupled gates take that step within a few
cycles and pass its charge to their bias node through the 20 kOhm bleeds. The
bias node then recovers at the rate its replica allows: each gate carries
C_c + C_g of about 4 pF, so a bias node carries about 8.5 pF, and its time
constant is that capacitance times n V_T over the replica's current, about
0.3 us for 1 uA even in the replica's fast direction, and the feed resistor's
RC (1.5 to 4 us) in the slow one. A recovery within 100 cycles needs about
3 uA a bias node, some 12 uA in all, which costs the efficiency at fast_hot
more than its 2.5-point margin above 30%.

A design attempt with three times the replicas' current (replicas three times
wider at the same current density, feeds of a third of the resistance), on the
rectifier with the tuning cell and the limiter, the antenna fixture's 93.5 mV
source and VRECT held at 1.03 V from a carrier-off start (schematic core): at tt
the current after 700 and 1400 cycles was 51.0 and 55.7 uA against 23.8 and
40.8 uA as drawn, and BN1 0.4658 and 0.4698 V against 0.4362 and 0.4588 V; at
fast_hot the current was within 1 uA of its 1400-cycle value after 600 cycles.
At slow_cold BN2 was still rising 2.6 mV every 100 cycles after 1400 cycles,
because there it hangs near VRECT on its feed alone. Tripling BN1 alone, or BN2
and BP2 alone, left the other nodes as slow as drawn. On BN1 and BN2 alone the
change costs about 7 uA at fast_hot and 700 mV (the feeds' current at VRECT =
1.15 V), which by estimate, not by a run, takes the efficiency there from 32.5%
to about 30.6%. It was not taken into the drawn core, since it does not bring the
settle rows within their limits at slow_cold and leaves no margin on efficiency.
Not fixed; the settle, amplitude and drift rows stay pending.

1.10 Slow start from rest at slow_cold
--------------------------------------

With its NMOS biases fed from VRECT, the rectifier with the tuning cell and the
limiter alone, on a 650 mV source of 103.5 mV and 200 kOhm of load, reached
VRECT = 1.05 V from rest in 2.75 us at slow_cold, 2.0 us at tt and 2.0 us at
fast_hot. The whole macro on the drawn core starts more slowly: at slow_cold,
VRECT reached 0.27 V after 2 us with the source taken from a short held run
(89 mV), and 0.60 V after 2.5 us with the source taken after the biases had
recovered (about 94 mV). At tt and fast_hot the macro reaches 1.05 V in 2.64 and
2.02 us. The difference at slow_cold between the rectifier alone and the macro
is not the blocks': fed a VRECT ramp from 0 to 1.1 V over 4 us at slow_cold,
the reference, LDO, reset and limiter draw 0.6 to 5.9 uA, the LDO holding VREG
near 0 V until READY. The extracted core with the tuning cell and the limiter
alone, from rest on the bench's 94.5 mV source and 1 MOhm of load, reaches
0.713 V at 3 us at slow_cold, as the macro does (0.711 V). The earlier run
above differed in its source (103.5 mV) and its schematic core; which of the two
makes the gap was not separated.

The start is set by the NMOS biases, which lag VRECT by the feed's RC: at
slow_cold BN1 is 0.27 V when VRECT is 0.71 V at 3 us. Three attempts on the
extracted core alone (same run as above):

- the drawn core as it is, NMOS biases fed from VRECT through 500 and
  125 kOhm: 0.713 V at 3 us;
- BN1 and BN2 with three times the feed current and replica width: 0.831 V at
  3 us (tt reaches 1.05 V in 2.3 us, fast_hot in 2.1 us);
- BN1 with five times and BN2 with three times: 0.846 V at 3 us.

During the first 0.5 us all three charge C_S at the same rate, about 58 uA,
before any bias has risen. With ideal biases present from the first cycle the
plan's review measured 2.26 us through the same antenna, so the row needs biases
that lead VRECT, which only a rail of its own (the auxiliary pump that failure
1.5 records) would give; the faster feeds cost the efficiency margin at
fast_hot (1.9) and still miss 1.05 V at 3 us. The row startup_time stays
pending with the drawn core's 0.75 V at 3.2 us.

2. Measurements and carrier runs
================================

2.1 Settle search ran away from the root
----------------------------------------

The hold source current was read with the wrong sign, so the search raised VRECT
when the rectifier fell short. The sign now follows the current into the hold
source, and the pytest case of the slope finds the root of a 1.3 V, 2 kOhm
source.

2.2 Two-point secant thrown by noise
------------------------------------

Trial readings moved by several microamps from one 40-cycle trial to the next
while the pump and bias nodes settled, so a secant through the last two trials
jumped back and forth. The slope is now fitted by least squares over the last
five trials, and the search converged in 10 trials at tt.

2.3 Search steps disturbed the blocks
-------------------------------------

A step of tens of millivolts on the held VRECT moves VREF by about 29 mV for 0.3 to
0.5 us, and VREG follows VRECT almost one for one before the loop pulls it back
with a time constant of 0.42 us. The final run, started 0.1 us after the last
step, read VREG = 0.966 V with VREF = 0.792 V at tt, while the same point held
still gave 0.996 V. Worse, the blocks' momentary current lagged each step, so the
search settled on 1.025 V in one run and wandered between 1.04 and 1.11 V in
another. The search now compares the rectifier's current (hold current plus the
blocks' momentary current) with the blocks' settled current, taken from carrier-off
runs at 19 values of VRECT, and a second pass starts again from the carrier
being switched on at the first pass's answer, so that the final run follows only
small steps.

2.4 A second circuit in one library session
-------------------------------------------

The wake-up bench loaded its release deck into the session that had run the
Thevenin fit, and ngspice no longer found the kit's device models. The release
runs now go to a batch ngspice process of their own.

2.5 Trim readings with a missing code
-------------------------------------

At slow_cold the readings of neighbouring codes came out equal, or reversed by up
to 1.35 mV against a mean step of 10.5 mV, because the binary trim has a
differential error near one step there, and a strict monotonic test stopped the
bench. A reversal of less than a quarter of the mean step is now accepted and
printed as ``trim_reversal_mv``, and a larger one (a swapped or dead bit) still
stops the bench.

2.6 A rest run of the blocks that does not start
------------------------------------------------

At slow_cold the carrier-off run of the blocks at VRECT = 1.75 V with the 100 kOhm
load failed its operating point on both step sizes, and the regulation bench
stopped. The point is now left out of the interpolated curve, and the bench stops
only if fewer than four fifths of the points converge.

2.7 Device currents read as one value
-------------------------------------

Through the shared library, a vector name that starts with @ is read as a live
device query, so a saved drain current came back as a single number. Saved
waveforms are now read back through a raw file. The drain currents of the
compact model still came back as zeros, so the reverse charge of each device
type is not yet reported.

2.8 Operating points of the reference with the LDO
--------------------------------------------------

With the reference cell in place of the ideal 0.8 V source, the loop deck's
operating points failed: neither the first Newton iteration, gmin stepping nor
source stepping converged, and ngspice's transient fallback took seconds per
point or stopped with a time step too small. Nodesets taken from an earlier
solution converged quickly but left the soft-start node at 0.47 V with 62 nA
unbalanced, because the compact model flags no unconverged device current, and
the loop gain at slow_cold then read 26 to 64 dB instead of 75 to 84 dB. Every
operating point of the loop, load-step and reset decks now comes from a 15 us
start-up with the supplies ramped over 2 us, and the feed and trim are changed
with alter, since a reset reloads the model library.

2.9 Release moved by power-down nodes
-------------------------------------

In the load-step deck the second case, run after a reset, released 0.8 us later
than the first at tt, because nodes that float in power-down started from
different operating points. Both cases now start from a reloaded circuit.

2.10 Power-down feed through the limiter
----------------------------------------

Raising the source by the supply current read at the last VRECT crawled towards
2.2 V, since the limiter's slope of some 30 Ohm makes each step recover only 1.5%
of the error through 2 kOhm. The current at 2.2 V is now read with the feed
shorted, but the operating point through the feed then sat 28 to 43 mV below the
settled transient, so the source is corrected from transient runs, by the
limiter's slope first and by a secant after.

2.11 Rectifier search read VRECT above the hold
-----------------------------------------------

The settle search moved to the rectifier and limiter alone, where the hold carries
the whole output. With 100 uA through the 20 Ohm bench resistor, VRECT sat 2 mV
above the held value, and the point was first taken at the held value. In the
macro the blocks take that current, so the final run started 2 mV below the point
found. The point and the slope are now taken at the VRECT read.

2.12 Search thrown by readings after large steps
------------------------------------------------

On the rectifier alone, a reading taken within 80 cycles of a VRECT step of tens of
millivolts was off by up to 15 uA, because the rectifier's bias nodes settle over
hundreds of cycles. At 650 mV and 100 uA (tt) the search followed such readings
down to 0.70 V. The next trial is now held inside the bracket of the latest four
trials, once they straddle the root. A bracket kept from older trials held the
search at one VRECT for nine trials at slow_cold while the same reading drifted
from -12.8 to -1.8 uA, so older trials are left out.

2.13 Rectifier biases do not settle within a 200-cycle run
----------------------------------------------------------

The final run started the macro at the settled VRECT with the rectifier's bias
nodes at their carrier-off state. With the first rectifier, the net current
into the hold over cycles 50 to 100 was -59 uA at 700 mV and 100 uA (tt) and
-406 uA at 900 mV and 10 uA (tt), against less than 1 uA in the search after 300
cycles of warm-up. VRECT then drifted by 2.9 mV and 13.6 mV between the last two
50-cycle windows. The replica-set rectifier still needs about 1500 cycles after a
carrier start (1.9), so the final run now takes over the rectifier's state from
the settled search.

2.14 No start from rest
-----------------------

From rest at slow_cold on a 650 mV carrier with 10 kOhm at VREG, VRECT reached only
0.162 V after 4 us, because the first rectifier had no gate drive until VRECT
and its biases had charged. The replica-set rectifier feeds its NMOS biases from
VRECT and starts without an auxiliary pump (1.4, 1.5).

2.15 Trim readings taken during the wake-up
-------------------------------------------

Each trim code was read over 5 to 6 us of its own carrier-off run, with PD released
at 0.1 us. VREG still moved by 1.2 mV in the last 0.5 us of that window (tt), so
every reading lay about 1 mV low, and the trim error of code 8 read 1.32 mV
instead of 0.15 mV. The codes now follow each other in one run after the blocks
have woken, with 3 us for each. Readings after 3 us and after 8 us agree within
0.1 mV.

2.16 Search readings that remember earlier trials
-------------------------------------------------

With the replica-set rectifier, the search's held readings at one VRECT differ by
5 to 18 uA with the trials before them (tt: -7.2 uA at 1.160 V after coming down,
+2.5 uA at 1.159 V after coming up), because BN2 and BP2 follow a step of VRECT
only partly through their decoupling and recover the rest through feeds of
125 and 375 kOhm. Steps were limited to 30 mV and doubled at most once, but 16
trials of up to 160 cycles still ended 6 to 25 mV from the root as the macro's
final run measures it. The search now warms up for 600 cycles and takes 8 trials
of up to 80 cycles, which costs half the CPU time for about the same error. A free run of 600 cycles on the rectifier alone after the search, with the
blocks' settled current drawn by a bench current source, was tried: VRECT was
still rising 2.4 mV every 50 cycles at its end, and the macro's final run read a
settle error of 24 mV against 6 mV without it, so it was dropped. The fix belongs
in the bias network (1.9).

2.17 Carrier-off runs stopped at the carrier's switch-on time
-------------------------------------------------------------

The carrier was gated on by a PWL edge at 8 us, whose breakpoint cut the time step
in every carrier-off run that passed 8 us. With the replica-set rectifier drawn and
extracted, the carrier-off curve at slow_cold stopped there with a time step too
small at the source node, and the receiver and regulation benches failed at that
corner. The gate is now a B source that steps at the same time without a
breakpoint. The carrier turns on at a zero crossing, where the source voltage is
continuous either way.

2.18 Start-up source taken before the biases recovered
------------------------------------------------------

The start-up bench took the source amplitude for 650 mV at the pins from a held
run of 100 cycles plus 20-cycle corrections at VRECT = 1.05 V. The rectifier's
input resistance is still rising then, while its biases recover, so the source
came out at 89 mV at slow_cold against about 100 mV settled, and the start ran on
a weaker carrier than the settled point. The held run now warms up for 1500
cycles.

2.19 A long save line that failed once
--------------------------------------

The search saved its node list with one save line of some 2000 characters. In one
clean-clone run the wake-up bench at tt stopped on it with "missing }", where an
earlier run of the same commit had passed the same line. The list now goes in
lines of ten nodes, and the receiver and wake-up benches at tt give the same
figures as before.

2.20 A faulted loop that voids its own run
------------------------------------------

With the Miller-capacitor fault planted, the loop deck's transient operating
points at tt and fast_hot stopped with "timestep too small", because the
oscillating loop has no settled end, and signoff counted those runs as errors,
not as a caught fault. The deck now takes every operating point after the first
by Newton from the last solution, with the transient start as the fallback.
Gmin and source stepping were tried as further fallbacks, but at ss with
best-case passives they ended on the reference's zero-current state and gave a
loop gain of -174 dB, so they are left out. A crossover phase that has turned
past -360 degrees gives a margin below zero, and a least margin already below
45 degrees is printed even when a later check of the run fails, since the
points left out could only lower it. The good loop gives the same figures as
before (71.77 to 72.0 deg, 74.1 dB, 0.9935 V at 1.00 V), and the faulted one
fails at every corner (0.9 deg at tt, 5.7 deg at slow_cold, 9.1 deg at
fast_hot).

2.21 Held search on a load curve
--------------------------------

The load curves were first taken with the carrier benches' held search, the hold
standing for the load and the points following each other in one run (commit
bcc42de). Eleven of the fifteen points at tt missed the accepted 1 mV and 1%
within eight trials (up to 29.8 mV at 900 mV and 100 uA), because at 900 mV a
reading moved by some 60 uA at one VRECT after the step before it, and the
fitted source resistance at 900 mV came out as 67 Ohm. The curves now load VRECT
with a DC current and let the rectifier run free, reading each point once VRECT
moves by at most 0.25 mV between two 50-cycle windows. Every point settles so,
the run takes 10.9 CPU-min against 14.9 for the search, and the Thevenin lines
through 10 and 100 uA lie within 0.41% of every point.

2.22 Carrier-off runs stopped by the solver
-------------------------------------------

Carrier-off runs of the macro (the trim, the carrier-off curves and the rest
state before each final run) stopped in two ways: with a time step too small at
node sourcep a few hundred ns after a step of the hold, and with their first
operating point failing. That operating point is sought with PD high, where
nodes of the blocks float, and from the session's last solution, so whether it
converges depends on the runs before it. The carrier is off, so node sourcep
only reports where the solver gave up. Both are failures of the solver, not of
the circuit: the same runs went through from other starts.

In the 50-sample Monte Carlo of commit 2a6a555 (make montecarlo) four runs
stopped so, and in the clean-clone run of a9af433 the regulation bench stopped
at tt (a step of the hold) and at slow_cold (an operating point). Larger steps
made the stops more frequent: with up to 100 ns (commit cf56a67) the same Monte
Carlo lost 32 of 51 runs. On the tt curve at 100 kOhm, started 24 times with the
antenna's 100 MOhm midpoint resistor moved by 1 to 24 ppm, two runs stopped with
steps of up to 20 ns; with 10 ns one run of 48 stopped, at its operating point.

A carrier-off run that ngspice gives up is now made once more from rest (every
node at 0 V, ``uic``) with steps of at most 10 ns and the same wake-up and
dwells. From rest the 100 kOhm curve at tt lies within 0.01 uA of the one
started from an operating point. Steps of 10 ns for every carrier-off run made
the carrier benches of CI take 27% more CPU time, so the first run of each keeps
20 ns. The Monte Carlo page is still the run of 2a6a555, made before this fix.

2.23 CI over its CPU budget
---------------------------

The clean-clone runs of .ci/run took 173 CPU-min (28c55f6), 137.4 CPU-min
(e9f9aaf), 160.3 CPU-min (fa1f2b7), 153.6 CPU-min (f0865d5) and 129.5 CPU-min
(2f11bec) on this 8-core machine, against a budget of 150, the last four on the
same day with the same carrier benches but for the model's rungs. The rectifier alone costs about a quarter of the macro a carrier
cycle, so most of the time goes to the blocks' 106 transistors and 47
resistors, evaluated at every step that the carrier sets. Three ways of making
the simulator cheaper were tried on probe runs at tt, outside the benches:

- The KLU solver. The rectifier's 1500-cycle source run took 64.5 CPU-s against
  72.4, its ladder 3% less, and 0.6 us of the macro from rest 144.8 CPU-s
  against 150.2. The ``load_step`` deck moved (VREG at 0.92 V after 2.99 us
  against 2.45 us), and the ``receiver`` bench, run with KLU and the larger
  carrier-off steps below together, stopped in its first carrier-off run with a
  time step too small at node sourcep. Dropped for 4% on the macro.
- Carrier-off steps of up to 100 ns in place of 20 ns (2.22): the trim took a
  third of the time, but the Monte Carlo lost 32 of 51 runs. Dropped.
- A truncation-error bound twice as loose (trtol 14 in place of 7): the source
  run took 86.2 CPU-s against 72.4 and the ladder's currents rose by 4 to 8%. A
  relative tolerance of 1e-3 had given a source 26% off. Dropped.

The budget is not held from run to run, and the row ci_cpu_budget stays open.

2.24 Reset deck stopped at the comparator's edge
------------------------------------------------

At fast_hot the reset deck stopped with a time step too small at node vrect
where the comparator switched near the falling trip, with steps of up to 20 ns.
Of 12 runs with RSUP moved by 1 to 12 ppm, 7 stopped at the same instant; with
steps of up to 10 ns none did. The deck takes 10 ns.

2.25 Faulted loop left without a margin
---------------------------------------

Newton from the last solution meets a singular matrix at nodes of the
regulator and the reset, so nearly every operating point of the loop deck comes
from the transient start. With the Miller-capacitor fault planted the loop
oscillates, and at tt the transient start of the 10 uA point stopped with a
time step too small. An error in a run voids all its figures, so the fault went
uncaught. Run after the 30 uA point, the failed 10 uA point's measures read the
30 uA point's vectors and printed them again.

The loads now run from 100 uA down, and a run stops once its least margin is
below the specification's 45 degrees, since later points could only lower it.
The plots are dropped before each AC run, so that a point whose operating point
fails reads nothing and counts as a failed check. The 1.00 V point sets its own
load, which it had taken from the loop's last point. The good loop gives the
same figures (71.77 to 72.005 deg, 74.12 dB, 0.9935 V), and the faulted one
stops at its first point with 12.19 deg at tt, 15.36 deg at slow_cold and
9.08 deg at fast_hot.


3. Regulator
============

3.1 Driver imbalance made a positive supply loop
------------------------------------------------

The gate driver was sized five times its mirror instead of two and a half, so
the first stage tracked VRECT at 1.05 V per volt. Through the 2 kOhm feed that
closed a positive loop, and the measured loop gain read -180 degrees at DC. The
stage was balanced and the pull-up is now taken from the mirror node.

3.2 Crossover spread with rhigh degeneration
--------------------------------------------

The input pair's rhigh degeneration spread the crossover from 270 to 520 kHz
over corners. rppd brought it to 290 to 450 kHz.

3.3 Inrush at release
---------------------

At release the first stage ran to VSS while the pass gate slewed down from
VRECT, and about 100 uA flowed into C_L when the pass device turned on. The
first stage is now held at the mirror node while the gate is held, and the
driver is capped at release. A bypass of that cap on a VREG-level detector
caused a new 60 to 110 uA spike and was replaced by a time ramp (100 nA into
0.5 pF). A latched start sequencer that was tried settled metastable at the loop
deck's operating point (fast_hot, VREG 0.71 V) and was dropped.

3.4 Fast release edge kicked the pass gate
------------------------------------------

A 0.2 ns release edge injected 47 uA for 0.1 ns into C_L at fast_hot. The
release inverter now has L = 1 um, for an edge of about 5 ns.

3.5 Slow wake-up at slow_cold
-----------------------------

Fed from 1.2 V through 3 kOhm at slow_cold, VREG settles 5.78 us after PD is
released. READY follows 1.5 us after the release, the pass gate then slews 0.6 V
from VRECT for about 1 us before the pass device conducts, and C_L charges at the
capped 14 uA for 1.5 us. A smaller READY capacitor (56 fF), a driver cap of
2.1 uA and a soft ramp twice as fast gave 5.86 us at slow_cold and an inrush of
56 uA at fast_hot. Holding the pass gate during the hold at a diode one
hundredth of the pass device, fed by a 100 nA sink, gave 3.88 us and 8.7 uA at
slow_cold, but 5.15 us instead of 4.84 us at tt, where the LDO's bias comes up
only together with READY, and left fast_hot at 2.87 us with 37 uA. Doubling the
driver cap alone gave 5.29 us at slow_cold, 3.48 us at tt and 2.28 us at
fast_hot, with an inrush of 26, 37 and 55 uA, since the cap follows the bias
current, which is highest at fast_hot. None of the three changes was kept, and
this failure is not fixed yet. The inrush of the kept design is already 37 uA at
fast_hot in the same deck. At tt the LDO's bias node settles 0.8 us after the
reference's core, because its 200 nA discharges the driver cap's gate from
VRECT, so READY finds the first stage still unbiased there.

4. Reference
============

4.1 Slow core
-------------

A 100 nA core with 8 um devices settled with a time constant of 0.5 to 0.8 us.
At 200 nA with weak-inversion sizes and L of 4 and 2 um it settles in about
0.2 us.

4.2 Start-up kicks
------------------

Pulling VPG to VSS at start-up made every PMOS conduct microamps, so VREF went
to VRECT and took over 3 us to recover. The kicks into VNG and VPG are now
limited by rhigh resistors and ended by a strong copy of MN1. A kick on VNG
alone coupled VPG above VRECT through the gate-drain capacitance of MN2 and
delayed the core by 0.3 us, which a weak kick on VPG removed.

4.3 Half-kicked rest state at 2.2 V
-----------------------------------

At 2.2 V (tt, slow_cold) the static pull-up on the start-up node overpowered the
end-of-kick device, and the reference rested with VREF at 0.85 to 0.9 V, READY
low and 3 to 7 uA drawn. The pull-up is now weak (L = 60 um), open during the
kick and shut off once the core runs. It was first gated by VREF, which crept up
by leakage on a slow supply ramp and delayed the kick until 1.09 V, so it is now
gated by the core's own state.

5. Reset and limiter
====================

5.1 Diode-stack limiter spread
------------------------------

Two PMOS diodes and the shunt spread 0.56 V at 1 uA between slow_cold and
fast_hot, because the shunt's own threshold and the stack's current into the
pull-down sat in series with the stack. A second stack of two NMOS diodes in the
substrate spread 0.73 V, since body effect raised the upper diode's threshold.
The kept stack is one PMOS diode over one NMOS diode with its source on VSS, and
a PMOS mirror copies its current into the rhigh pull-down of the shunt gate. The
shunt's threshold is then out of the series path, and the pull-down's higher
value at the slow and cold end lowers the knee there. That correlation fails at
the crossings: with 20 um diodes, 2.4 MOhm and a 2000 um shunt the clamp reached
2.239 V at ss with best-case passives. A search over the diode length, mirror
ratio, pull-down and shunt width found every variant spreading about 0.5 V at
1 mA over the corners and crossings, so the kept sizes (10 um diodes, 1.2 MOhm,
a 4000 um shunt over 65 Ohm of rppd) balance the two ends: 2.16 V at 1 mA at ss
with best-case passives and 0.90 uA at 1.35 V at ff with worst-case passives, in
DC sweeps of the limiter alone. A 4.9 MOhm pull-down on the same shunt rang at
10 to 20 mV on a 250 pF node fed from a current source, and a 1 pF capacitor from
VRECT to the gate made it worse.

5.2 Slow reset comparator
-------------------------

A five-transistor stage and a PMOS second stage let PG fall 65 mV late on a
0.4 V/us sag, because the first-stage output had to slew 0.6 V on about 100 nA.
The second-stage trip point was moved close to VRECT, the tail current was
doubled and the divider tap got capacitors to VREG and VRECT. The divider tap
had lagged VREG by 18 mV on the same edge behind the 620 kOhm string.

5.3 Reset thresholds moved with VRECT
-------------------------------------

With VREF on the diode side of the pair the thresholds moved 17 mV with VRECT,
and the pair lost headroom near VRECT = 0.9 V in the unsafe direction. The
divider tap is now on the diode side, with a VRECT-referred PMOS second stage.

5.4 PG on a carrier loss
------------------------

On a carrier loss the 100 uA load takes VRECT down at 0.4 V/us. PG then stays high
for 153 to 179 ns with VREG below 0.87 V. The comparator's lag is only a small part
of it: VREF itself falls 5 to 7% within 0.4 us of the sag, so a comparator of VREG
against VREF follows the sag down. A sense of VREF against a held copy of itself,
tried in scratch, cut the fast_hot case from 234 to 105 ns but held VREF low at
start-up and failed at slow_cold.

Two further changes were tried on the reset_sequence deck at tt, where PG stayed
high for 156 ns. A 0.5 pF capacitor from VPG to VRECT in the reference slowed the
sag of VREF (98.3% instead of 97.5% of its final value 0.1 us into the sag) and
gave 114 ns. A 1 pF capacitor from the pass gate to VRECT then gave 114 ns again,
because VREG drops 1.6% more than VREF within 0.1 us and the pass gate was not
the cause. Even an ideal comparator would trip only near 40.5 us, after VREG has
crossed 0.87 V at 40.43 us, since its threshold sags with VREF. A level detector
on VRECT cannot serve either, as the deck starts at 0.98 V at slow_cold and at
1.27 V at tt, and a slope detector would also trip on a 10 to 100 uA load step,
which sags VRECT at the same 0.36 V/us through the rectifier's source resistance.
A detector of the carrier itself, ahead of the rectifier, is the remaining
option. Both capacitors were removed and this failure is not fixed yet.


6. Drawn rectifier core
=======================

6.1 Gate strap left the fingers floating
----------------------------------------

The poly strap that joins the gate fingers started 0.02 um above the ends that
the kit's PCell draws, so every finger floated. Magic then spent over ten
minutes on one transistor and was stopped. The strap now overlaps the finger
ends by 0.06 um.

6.2 MIM devices above the kit's size limit
------------------------------------------

The schematic has C_P as two 126.5 um squares and C_S as ten 129.1 um squares,
but the kit's DRC allows at most 5625 um2 for one MIM (MIM.g). C_P is drawn as
eight units of 63.25 um and C_S as thirty units of 74.54 um. The lvs check adds
the areas of parallel MIM devices, so one schematic device matches several
drawn units of the same total area.

6.3 Extracted fingers read a higher efficiency
----------------------------------------------

Magic writes each finger of a multi-finger PCell as a device of its own. The
kit's MOS model is not consistent across that split at 915 MHz: an NMOS gate of
200 um driven with 0.3 V peak takes 7.4 uW as one device with ng=20 and 2.8 uW
as twenty single fingers. The core bench read 65.3% on Magic's netlist against
43.1% on the schematic (tt), and took 10 CPU-min. The fingers of each device are
now joined into one device with ng before the benches run, which reads 45.1%
(tt) in about 45 CPU-s.

6.4 Total MIM area above the kit's recommendation
-------------------------------------------------

The core holds 209349 um2 of MIM (C_S 166686, C_P 32004, gate capacitors
10658), above the 174800 um2 per chip that the kit's DRC recommends (MIM.gR).
C_S at 250 pF can't be built from cap_cmim alone within that figure. C_S is
now 83 pF of MIM and 168 pF of thick-oxide gate in units placed under the MIM
blocks, and the core holds 161144 um2 of MIM.

6.5 Core bench short of a settled point at slow_cold
----------------------------------------------------

With the replica-biased design the core's output resistance fell to about
0.2 kOhm, and its bias nodes, fed through up to 500 kOhm behind the gate
capacitors, settle over thousands of carrier cycles. The held-VRECT search at
slow_cold was tried four ways, and the free run that follows each still moved
more than the 1 mV a window that the bench accepts. A rest of 1000 cycles and an
output resistance kept above 0.5 kOhm made the search swing by 50 mV (4.2 mV a
window). Letting the resistance fall to 0.1 kOhm ended the search on one calm
reading (5.0 mV). Taking a calm reading twice left 2.5 mV, and a rest of 3000
cycles left 1.1 mV at VRECT 1.153 V, where the efficiency reads 36.2%. This
failure is not fixed yet.

6.6 N+ Activ beyond the reach of its ties
-----------------------------------------

The kit's latch-up rule LU.b holds each part of N+ Activ outside NWell to at
most 20 um from a substrate tie. The thick-oxide gate units under C_S are 122 um
long and the stage-2 NMOS 30 um, and each had one tie, at its left end, so 38
pieces of N+ Activ lay beyond 20 um. The kit's DRC deck flags only a shape that
no tie reaches at all, and passed the core. Each gate unit now has a tie along
its row, 2 um above its gate strap, and each stage-2 NMOS a second tie past its
right end, in an isolated p-well about 3 um wider. ``layout/ties.py`` reads the rule
part by part on every ``make layout`` and finds no part beyond 20 um.


7. Model
========

7.1 A ladder of settled currents read the start early
-----------------------------------------------------

The first model bench integrated the ladder's rung currents over the storage
capacitance measured with the carrier off (139 pF at 0.3 V, 264 pF at 1.0 V,
tt). It reached 1.05 V in 1.94 us at tt, where the rectifier's free start from
rest on the same source takes 2.59 us. After each step of the hold, the held
current reads low and recovers over hundreds of cycles while the pump
capacitors and the bias nodes take up their share of the step, and a start has
to deliver that charge too. Each rung now counts the charge its step took beyond
the rung's last reading, and the model's storage node holds that charge: 187 to
195 pF below 0.3 V and 297 to 318 pF near 1.0 V over the corners. A tt run with
the free start taken to 1.05 V then gave 2.586 us for both.

7.2 Settle searches at 700 mV continued from the ladder
-------------------------------------------------------

The settle search of the carrier benches, continued from the ladder's end
without its warm-up, ended all three points at 100, 50 and 10 uA after eight
trials, 25 mV and 3% short of acceptance, with the 10 uA point at 1.18 V, and the
fit read 1.19 V behind 174 Ohm (tt). Each trial's source correction and hold
step kicked the biases again. Points held at a VRECT placed from the readings
before them then landed within a few millivolts of each other near the open
circuit (tt: 93.8, 17.7 and 11.3 uA; fast_hot: 74.0, 5.1 and 7.9 uA, which is
not monotonic). Four fixed holds from 1.12 to 1.24 V, with the source kept at
700 mV at the pins, now span 100 to 10 uA at every corner, and VRECT at each
current comes from a parabola through the readings that deliver current.

7.3 PG on the model after 10 us at slow_cold
--------------------------------------------

The model's PG at slow_cold comes after the 10 us of the specification. Three
attempts on the model bench, each at slow_cold:

- rungs read for at most 500 cycles, the source above the ladder fitted through
  the rungs at 1.0 and 1.05 V: 10.55 us, with VRECT still moving 45 mV between
  the last two runs of the blocks. That source ran to 1.375 V, where the whole
  macro levels off near 1.195 V;
- the same rungs, the source above the ladder fitted through points held at 1.05
  and 1.15 V after the source search, and each run of the blocks taking the mean
  of its own and the run before's current: 10.72 us;
- rungs read for at most 600 cycles and the source above fitted through the
  top rung and a rung at 1.15 V: 10.35 us.

The blocks' delays agree with the whole macro's own start (``power_good`` bench,
``make power-good-corners`` on commit 2a6a555): READY follows VRECT's 1.05 V by
1.88 us against 1.89 us, and PG follows READY by 3.42 us against 3.47 us. The
difference is the rectifier's rise: the ladder's rungs at 0.3 to 0.9 V still rise
by about 2 uA a window after 600 cycles at slow_cold, so the model reaches
1.05 V at 5.05 us where the macro does at 4.52 us, and its PG comes at 10.35 us
against 9.88 us for the macro.

A fourth attempt let each rung run until two 50-cycle windows agree within
1 uA or 2%, for at most 1000 cycles. At slow_cold the rungs at 0.3, 0.6 and
0.8 V then took 1000, 850 and 800 cycles; the one at 0.3 V ended at the cap,
its last window 1.06 uA above the one before. The model reaches 1.05 V at
4.65 us and gives PG at 9.98 us at slow_cold (5.89 us at tt, 3.96 us at
fast_hot), against 9.88, 5.86 and 3.92 us on transistors, and the ladder lies
within 6.4% of the free start. The row is met at slow_cold by 24 ns, about the
margin of the design itself there (9.88 us on transistors). The ladder holds
4300 cycles at slow_cold against 3600 before. These figures come from
``signoff sim`` runs of the model bench on the tree of the commit that brought
the longer rungs.

7.4 Fit points and core drift held by no row
---------------------------------------------

The model's 700 mV fit and the wake-up bench's fitted source resistance were
read from held points whose settling was printed but held by no row. The clean-
clone run of f0865d5 shows that none of the model's four fit holds ended
settled at tt or fast_hot and two of four at slow_cold, within their four
50-cycle windows, and that the wake-up bench's two points ended their search
43.9 mV (tt), 9.8 mV (slow_cold) and 14.9 mV (fast_hot) from settled, for the
bias-node recovery of 1.9. Rows wakeup_fit_settled, wakeup_fit_amplitude,
model_ladder_settled, model_fit_settled and model_fit_amplitude now hold them,
and the four that fail are listed as open. The core bench of
signoff/rectifier.toml accepted its point with up to 1 mV of drift between its
last two windows, four times what the macro's drift rows allow; row core_drift
now holds it to 0.25 mV, and it fails at slow_cold (0.785 mV) and fast_hot
(0.42 mV). Not fixed.
