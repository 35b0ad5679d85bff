.. ===========================================================================
.. failures.rst    Design failures met, with cause and fix
.. ===========================================================================

=====================
Fathar design failures
=====================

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
fast_hot. A long PMOS sensor with its gate on VSS, driving an rhigh pull-down on
the shunt gate, replaced the stack.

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
start-up and failed at slow_cold. This failure is not fixed yet.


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
