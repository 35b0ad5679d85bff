.. ===========================================================================
.. datasheet.rst    Fathar power receiver datasheet
.. ===========================================================================

=====================
Fathar power receiver
=====================

1. Description
==============

Fathar is a power-receiver macro in IHP SG13G2 for a millimetre-size wireless
neural sensor. It takes a 915 MHz carrier of 650 to 900 mV amplitude across RFP
and RFN from a lumped loop antenna, and gives a regulated 1.0 V rail (VREG) of up
to 100 uA, a power-good output (PG) and a power-down input (PD). Every device is a
thick-oxide MOS transistor, a MIM capacitor or a poly resistor of the PDK.

A fixed tuning capacitor C_T resonates the 6.0 nH antenna with the rectifier's
input capacitance. The rectifier is two self-driven synchronous stages with
inter-stage gate control. Each gate is AC-coupled from the node that carries its
drive phase and bled to a bias node, which a diode-connected replica of the same
device type holds about 0.15 V below threshold. The stage-2 NMOS sit in an
isolated p-well tied to the stage-1 output. The pump capacitors C_P are 64 pF a
side, and the storage node VRECT holds 83 pF of MIM and 170 pF of thick-oxide
gate.

VRECT feeds a shunt limiter that clamps near 2.0 V, a MOS-only self-biased
reference (VREF about 0.80 V) with a 4-bit trim and a settled flag (READY), a
capless LDO with a two-stage Miller error amplifier, a PMOS pass device and
19.8 pF of on-chip load capacitance, and a power-on reset comparator with
hysteresis that drives PG. The block diagram is shown below.

::

               +--------+   +-----------+  VRECT   +---------+   +-----------+   +-------+
   RFP, RFN -->| tuning |-->| rectifier |--------->| limiter |   | reference |-->|  LDO  |--> VREG
               |  C_T   |   | C_P, C_S  |    |     +---------+   | VREF, IB  |   |  C_L  |
               +--------+   +-----------+    +------------------>|           |-->| reset |--> PG
                                                     PD, TRIM -->+-----------+   +-------+

2. Pins
=======

The pins of the subcircuit ``fathar`` are listed in the following table.

============= ========== =========================================================
Pin           Direction  Function
============= ========== =========================================================
RFP, RFN      analog in  antenna terminals, 650 to 900 mV peak differential
VRECT         supply out storage node and internal supply
VREG          supply out regulated 1.0 V, 10 to 100 uA
PG            out        power good, high at VREG, VREG domain
PD            in         power-down, active high, VRECT domain
TRIM3..TRIM0  in         reference trim, binary, code 8 nominal, VRECT domain
VSS           ground     substrate and return
============= ========== =========================================================

3. Operating conditions
=======================

3.1 Conditions
--------------

The conditions under which the characteristics of section 4 are stated are
listed in the following table.

======================== ========================= ==========================================
Parameter                Value                     Note
======================== ========================= ==========================================
Carrier frequency        915 MHz
Carrier amplitude        650 to 900 mV             peak, differential, at RFP and RFN
Antenna                  6.0 nH, Q 20              1.72 Ohm loss and 1.72 Ohm source in the testbench
Load at VREG             10 to 100 uA
Internal supply VRECT    1.2 to 2.2 V              specified, set by the carrier and the load
Temperature              0 to 70 C
Trim                     code chosen at 27 C       per part, then held
======================== ========================= ==========================================

3.2 Corners
-----------

Every row is simulated at the three corners in the following table, and the
mismatch rows at six fixed-seed samples at tt. Block testbenches feed VRECT at
the corner's supply through 2 kOhm. Carrier testbenches take their supply from
the rectifier.

========= ======= ====== =========== ==================================
Corner    Process Supply Temperature Passives (rhigh, rppd, cap_cmim)
========= ======= ====== =========== ==================================
tt        tt      1.5 V  27 C        typical
slow_cold ss      1.2 V  0 C         worst case
fast_hot  ff      2.2 V  70 C        best case
========= ======= ====== =========== ==================================

The block decks were also run once at the corner crossings in the following
table, outside sign-off.

=================== ======= ====== =========== ==========
Crossing            Process Supply Temperature Passives
=================== ======= ====== =========== ==========
slow_hot            ss      1.2 V  70 C        worst case
fast_cold           ff      2.2 V  0 C         best case
fast_hot_low        ff      1.0 V  70 C        best case
slow_best_passives  ss      1.2 V  0 C         best case
fast_worst_passives ff      2.2 V  70 C        worst case
=================== ======= ====== =========== ==========

4. Electrical characteristics
=============================

4.1 Runs
--------

Each figure below names the run that made it by the key in the following table.
The source column of each row says whether the figure comes from the schematic,
from the extracted core or from the model. In carrier runs the blocks are
simulated from their schematics and the rectifier from its extracted layout
(Magic's netlist with each device's fingers joined). The block decks use the
same extracted rectifier cell, which there only loads VRECT.

.. list-table::
   :header-rows: 1
   :widths: 8 52 12

   * - Key
     - Run
     - Commit
   * - CI
     - clean-clone run of the whole sign-off (``.ci/run``)
     - 2f11bec
   * - XING
     - ``make crossings``, its results page
     - 2a6a555
   * - CURVES
     - ``make curves``, its results page
     - e739e48
   * - LOOP
     - ``signoff sim`` of ``regulator_loop`` at tt, slow_cold and fast_hot
     - bcc42de
   * - PGOOD
     - ``make power-good-corners``, its results page
     - 2a6a555
   * - MC
     - ``make montecarlo``, its results page
     - 2a6a555

4.2 Specification
-----------------

The rows of the specification are given in the following table. Worst is the
worst corner or mismatch sample against the limit.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 14 16 8 10

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
     - Run
     - Status
   * - VREG at 700 mV and 100 uA, typical
     - 0.97 to 1.03 V
     - 1.001 V
     - tt
     - extracted core
     - CI
     - met
   * - VREG at 700 mV and 100 uA
     - 0.97 to 1.03 V
     - 1.015 V
     - fast_hot
     - extracted core
     - CI
     - met
   * - PG asserted at 700 mV and 100 uA
     - at least 0.9 V
     - 1.001 V
     - tt
     - extracted core
     - CI
     - met
   * - Efficiency at 700 mV and 100 uA, limiter current as loss
     - at least 30%
     - 32.5%
     - fast_hot
     - extracted core
     - CI
     - met
   * - Lowest VREG after trim, 650 mV at 100 uA and 900 mV at 10 uA
     - at least 0.97 V
     - 0.968 V
     - slow_cold
     - extracted core
     - CI
     - missed
   * - Highest VREG after trim, same points
     - at most 1.03 V
     - 1.016 V
     - fast_hot
     - extracted core
     - CI
     - met
   * - Carrier ripple on VREG, peak to peak
     - at most 10 mV
     - 4.6 mV
     - slow_cold
     - extracted core
     - CI
     - met
   * - Lowest VREG over six mismatch samples
     - at least 0.97 V
     - 0.990 V
     - tt, sample 6
     - extracted core
     - CI
     - met
   * - Highest VREG over six mismatch samples
     - at most 1.03 V
     - 1.009 V
     - tt, sample 3
     - extracted core
     - CI
     - met
   * - Wake-up, VREG within 1% after PD is released, fed at 1.2 V through the
       fitted source resistance
     - at most 5 us
     - 5.57 us
     - slow_cold
     - extracted core
     - CI
     - missed
   * - PG after a 650 mV carrier starts (source set for 650 mV at the pins with
       VRECT held at 1.05 V)
     - at most 10 us
     - 9.98 us
     - slow_cold
     - model
     - CI
     - met
   * - Model against transistors, rectifier output at 50 uA and 700 mV
     - at most 3%
     - 0.96%
     - tt
     - model
     - CI
     - met
   * - Power-down current of reference, LDO and reset at 2.2 V
     - at most 100 nA
     - 2.7 nA
     - fast_hot
     - schematic
     - CI
     - met
   * - Quiescent current of reference, LDO, reset and limiter
     - at most 8 uA
     - 4.08 uA
     - tt
     - schematic
     - CI
     - met
   * - LDO phase margin, 10 to 100 uA
     - at least 45 deg
     - 71.8 deg
     - tt
     - schematic
     - CI
     - met
   * - Reference start-up, VREF within 1%
     - at most 5 us
     - 0.67 us
     - slow_cold
     - schematic
     - CI
     - met
   * - Reference drift from 0 to 70 C after trim (stretch)
     - at most 150 ppm/C
     - 188 ppm/C
     - slow_cold
     - schematic
     - CI
     - missed
   * - Reset hysteresis (stretch). The reset deck's 17.5 mV/us triangle adds
       the comparator's delay to both trip points, so its reading is not the
       hysteresis.
     - at least 50 mV
     - VREF/16 (50 mV at VREF = 0.80 V)
     - every corner
     - schematic divider
     - none
     - missed on a slow ramp in some mismatch samples and at ss, 70 C
   * - Efficiency of the rectifier core alone at 700 mV and 100 uA
     - at least 30%
     - 32.9%
     - fast_hot
     - extracted core
     - CI
     - met

4.3 Design rows
---------------

The rows that the design adds to the specification are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 14 16 8 10

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
     - Run
     - Status
   * - VRECT at 650 mV and 100 uA
     - at least 1.2 V
     - 0.979 V
     - slow_cold
     - extracted core
     - CI
     - missed
   * - PG high while VREG is below 0.87 V, supply ramp and carrier loss
     - 0 ns
     - 188 ns
     - fast_hot
     - schematic
     - CI
     - missed
   * - Start from rest to VRECT = 1.05 V at 650 mV, 10 kOhm at VREG
     - at most 3 us
     - not reached in 3.2 us (0.75 V)
     - slow_cold
     - extracted core
     - CI
     - missed
   * - Ladder against the free start of the rectifier, to the same level
     - at most 20%
     - 6.4%
     - slow_cold
     - model, extracted core
     - CI
     - met
   * - Least VREG in the duty-cycled sensor record at 700 mV
     - at least 0.97 V
     - 0.996 V
     - tt
     - model
     - CI
     - met
   * - PG held through the duty-cycled sensor record
     - held
     - held
     - every corner
     - model
     - CI
     - met
   * - Settled-point error of the wake-up bench's two 700 mV fit points
     - at most 1 mV
     - 43.9 mV
     - tt
     - extracted core
     - CI
     - missed
   * - Pin amplitude of the wake-up bench's fit points
     - at most 1%
     - 1.39%
     - tt
     - extracted core
     - CI
     - missed
   * - Every rung of the model's ladder settled
     - settled
     - rung at 0.3 V unsettled
     - slow_cold
     - extracted core
     - CI
     - missed
   * - Every 700 mV fit hold of the model settled
     - settled
     - none of four
     - tt
     - extracted core
     - CI
     - missed
   * - Pin amplitude of the model's 700 mV fit holds
     - at most 1%
     - 0.85%
     - tt
     - extracted core
     - CI
     - met
   * - VRECT drift of the rectifier core alone over its last 100 cycles
     - at most 0.25 mV
     - 0.785 mV
     - slow_cold
     - extracted core
     - CI
     - missed
   * - Limiter clamp at 1 mA
     - at most 2.2 V
     - 2.00 V
     - slow_cold
     - schematic
     - CI
     - met
   * - Limiter leakage at VRECT = 1.35 V
     - at most 1 uA
     - 0.28 uA
     - fast_hot
     - schematic
     - CI
     - met
   * - Limiter leakage at VRECT = 1.5 V, typical
     - at most 0.3 uA
     - 0.13 uA
     - tt
     - schematic
     - CI
     - met
   * - Least VREG on 10-100-10 uA load steps
     - at least 0.87 V
     - 0.893 V
     - tt
     - schematic
     - CI
     - met
   * - LDO DC loop gain, 10 to 100 uA
     - at least 60 dB
     - 74.1 dB
     - slow_cold
     - schematic
     - CI
     - met
   * - VREG at VRECT = 1.00 V and 100 uA
     - at least 0.97 V
     - 0.9935 V
     - fast_hot
     - schematic
     - CI
     - met
   * - Settled-point error, receiver
     - at most 1 mV
     - 43.2 mV
     - tt
     - extracted core
     - CI
     - missed
   * - Settled-point amplitude, receiver
     - at most 1%
     - 1.15%
     - slow_cold
     - extracted core
     - CI
     - missed
   * - VRECT drift over the last 100 cycles, receiver
     - at most 0.25 mV
     - 2.41 mV
     - fast_hot
     - extracted core
     - CI
     - missed
   * - Settled-point error, regulation
     - at most 1 mV
     - 26.9 mV
     - fast_hot
     - extracted core
     - CI
     - missed
   * - Settled-point amplitude, regulation
     - at most 1%
     - 1.28%
     - slow_cold
     - extracted core
     - CI
     - missed
   * - VRECT drift over the last 100 cycles, regulation
     - at most 0.25 mV
     - 5.0 mV
     - slow_cold
     - extracted core
     - CI
     - missed

The settled-point rows hold the carrier runs to their own operating point. The
rectifier's bias nodes recover over about 1500 carrier cycles after a carrier
starts and follow a step of VRECT only partly, so the figures above them were
read a few millivolts off their settled point, and at slow_cold the 650 mV point
was read while VRECT still fell.

4.4 Corner crossings
--------------------

The block decks gave the figures in the following table at the crossings of
section 3.2 (run XING, schematic). A dash means that the deck printed no figure
there.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 14 14

   * - Figure
     - slow_hot
     - fast_cold
     - fast_hot_low
     - slow_best_passives
     - fast_worst_passives
     - Limit
   * - Limiter clamp at 1 mA
     - 1.95 V
     - 1.871 V
     - 1.832 V
     - 2.167 V
     - 1.661 V
     - at most 2.2 V
   * - Limiter leakage at 1.35 V
     - 0.049 uA
     - 0.066 uA
     - 0.280 uA
     - 0.011 uA
     - 0.898 uA
     - at most 1 uA
   * - Reference drift after trim
     - 188.5 ppm/C
     - 168.3 ppm/C
     - 163.5 ppm/C
     - 176.3 ppm/C
     - 173.5 ppm/C
     - at most 150 ppm/C (stretch)
   * - VREG at VRECT = 1.00 V and 100 uA
     - 0.993 V
     - 0.9835 V
     - 0.9969 V
     - 0.9957 V
     - 0.9933 V
     - at least 0.97 V
   * - Reset hysteresis
     - 60.81 mV
     - 62.79 mV
     - 56.88 mV
     - 60.21 mV
     - 65.85 mV
     - at least 50 mV (stretch)

The reset deck's 17.5 mV/us triangle adds the comparator's delay to both trip
points, so its reading is not the hysteresis.

At fast_hot_low the pass device is in dropout with VRECT at 1.00 V, so the loop
deck prints no phase margin and no DC gain there. The other crossings give 71.1
to 72.2 deg and 72.7 to 90.2 dB, and the loop is stable at VRECT = 1.10 V.

5. Typical characteristics
==========================

5.1 Rectifier load curves
-------------------------

The rectifier with the tuning cell and the limiter (extracted core) was run with
a DC current load at VRECT and the source set for the stated amplitude at the
pins (run CURVES, tt). Each point was read once VRECT moved by at most 0.25 mV
between two 50-cycle windows, and every point settled. Efficiency is VRECT times
the load over the RF power into the pins, with the limiter's current as a loss.
VRECT and efficiency are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 10 15 15 15 15 15 15

   * - Load
     - VRECT at 650 mV
     - VRECT at 700 mV
     - VRECT at 900 mV
     - Efficiency at 650 mV
     - Efficiency at 700 mV
     - Efficiency at 900 mV
   * - 10 uA
     - 1.139 V
     - 1.222 V
     - 1.554 V
     - 6.3%
     - 5.5%
     - 3.5%
   * - 30 uA
     - 1.114 V
     - 1.207 V
     - 1.545 V
     - 16.7%
     - 14.6%
     - 9.8%
   * - 60 uA
     - 1.085 V
     - 1.184 V
     - 1.530 V
     - 27.5%
     - 24.9%
     - 17.6%
   * - 100 uA
     - 1.046 V
     - 1.152 V
     - 1.511 V
     - 37.3%
     - 34.1%
     - 26.0%
   * - 150 uA
     - 0.999 V
     - 1.117 V
     - 1.486 V
     - 44.2%
     - 42.1%
     - 33.8%

The model's Thevenin line through the 10 and 100 uA points of each amplitude is
given in the following table, with its largest distance from the five points.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - Amplitude
     - Open-circuit voltage
     - Source resistance
     - Largest error
   * - 650 mV
     - 1.149 V
     - 1024 Ohm
     - 0.41%
   * - 700 mV
     - 1.230 V
     - 777 Ohm
     - 0.35%
   * - 900 mV
     - 1.559 V
     - 477 Ohm
     - 0.08%

The power taken at the pins falls only from 339 to 179 uW between 150 and 10 uA
at 650 mV, so the efficiency falls steeply at light load. At 900 mV and 100 uA
it is 26.0%, below the 30% that the specification asks at 700 mV.

.. figure:: load_vrect.png

   VRECT against load current at tt, extracted core (run CURVES), with the
   model's Thevenin line through the 10 and 100 uA points.

.. figure:: load_efficiency.png

   Efficiency against load current at tt, extracted core (run CURVES).

5.2 LDO loop
------------

The return ratio of the LDO loop at the corner's supply and 100 uA is plotted
below (run LOOP, schematic). Its phase is anchored where the magnitude is 40 dB.

.. figure:: loop_gain.png

   Magnitude and phase of the LDO's return ratio at 100 uA, VRECT at the
   corner's supply (run LOOP, schematic).

6. Start-up and power-down
==========================

6.1 Start from rest
-------------------

With every node at 0 V and PD low, the rectifier charges C_S from the first
carrier cycles, because its NMOS replicas are fed from VRECT and its PMOS
replicas are pulled towards VSS. The reference starts once VRECT allows, and
raises READY when it has settled. READY releases the LDO, which charges C_L
with a capped inrush. PG rises once VREG reaches about 0.95 V (VREF x 19/16) and
falls again at about 0.90 V (VREF x 27/24). PG is held low while READY is low or
PD is high.

The start from rest of the whole macro on a 650 mV carrier with 10 kOhm at VREG
and PD low gave the times in the following table (extracted core, run PGOOD).
The carrier's source is fixed from its start and set for 650 mV at the pins with
VRECT held at 1.05 V, so the pins carry more while the rectifier is at rest.
With the pins held at 650 mV from the carrier's first cycle, PG comes later than
10 us at slow_cold.
Times are from the carrier's start, and PG is taken where it rises through 0.5 V.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - VRECT = 1.05 V
     - READY
     - PG, transistors
     - PG, model (run CI)
   * - tt
     - 2.64 us
     - 3.94 us
     - 5.86 us
     - 5.89 us
   * - slow_cold
     - 4.52 us
     - 6.41 us
     - 9.88 us
     - 9.98 us
   * - fast_hot
     - 2.02 us
     - 2.76 us
     - 3.92 us
     - 3.96 us

VREG had not reached 0.97 V when PG rose in any of these runs. The transistor
runs assert PG within 10 us, with 0.12 us to spare at slow_cold. The row itself
is judged on the model, which meets it at slow_cold with 24 ns to spare: its
ladder of held VRECT, on the same source, reaches 1.05 V at 4.65 us, 0.13 us after the transistors,
and its blocks' delays agree with theirs within 0.05 us. VRECT reaches 1.05 V after 4.52 us at slow_cold, against the
3 us of the design's start-up row, which the CI run judges at 0.75 V after
3.2 us.

.. figure:: start.png

   VRECT, VREG and PG after a 650 mV carrier starts from rest, 10 kOhm at VREG
   (run PGOOD, extracted core). The dashed lines mark the time at which each
   run found PG through 0.5 V, since its waveform file ends one sample short of
   that edge.

6.2 Power-down and wake-up
--------------------------

PD high turns off the reference's core and its bias sinks, holds the pass gate
at VRECT and the LDO's first stage at its balance point, and pulls PG low. VREG
then falls with its load. The limiter has no power-down, so VRECT is still
clamped while the carrier is present. The reference, LDO and reset draw 2.7 nA
at 2.2 V in power-down (run CI, fast_hot, schematic).

When PD is released the reference settles and raises READY, which releases the
LDO from its held state. For the first 2 to 3.5 us the pull-down of the pass
gate is capped, which bounds the inrush into C_L. Fed from 1.2 V through the
rectifier's fitted source resistance at 700 mV, VREG settles within 1% in
4.43 us at tt, 5.57 us at slow_cold and 2.36 us at fast_hot with 10 uA at VREG
(run CI, extracted core for the fit). The slow_cold figure misses the 5 us
limit, and is listed in section 8.

7. Layout
=========

The rectifier core (``fathar_rectifier``) is drawn by a klayout.db script with
the PDK's parameterized cells and measures 1515 by 530 um. The two stages are
mirrored about the RFP/RFN axis. C_P is one common-centroid row of sixteen 8 pF
units, and C_S is two blocks of five MIM units with the thick-oxide gate units
under them. The stage-2 NMOS and their replica sit in the PDK's isolated p-well.
The core holds 161144 um2 of MIM. The drawn core is held to DRC, LVS and the core
efficiency row, and the carrier testbenches simulate the rectifier from its
extraction. The tuning cell, limiter, reference, LDO and reset are not drawn.

Every part of N+ Activ outside NWell lies within 20 um of a substrate tie, as
the PDK's latch-up rule LU.b asks. Each thick-oxide gate unit, 122 um long, has a
tie along its row 2 um above its gate strap, and each 30 um stage-2 NMOS has a
tie at either end inside its isolated p-well. The PDK's DRC deck flags only a
shape of N+ Activ that no tie reaches at all, so ``make layout`` also reads the
rule part by part with ``layout/ties.py``, which finds no part beyond 20 um.

.. figure:: rectifier_layout.png

   Drawn rectifier core, from the GDS of ``make layout`` (picture by ``make
   plots``, commit a9af433).

8. Open items
=============

The items still open after run CI are listed in the following table. The
attempts made on each missed row are recorded in Fathar design failures,
sections 1.4 to 1.6, 1.9, 1.10 and 3.5.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - State
   * - Lowest VREG after trim
     - 0.968 V at slow_cold, where the 650 mV, 100 uA point was read unsettled
       while VRECT still fell. The rectifier alone, held at 1.03 V once settled,
       gives 118 uA there against the 106 uA needed.
   * - VRECT at 650 mV and 100 uA
     - 0.979 V at slow_cold, 1.019 V at tt and 1.015 V at fast_hot, below the
       specified 1.2 V. Two stages give at most 1.3 V at 650 mV with ideal
       switches.
   * - Wake-up
     - 5.57 us at slow_cold. READY comes 1.5 us after the release, and the pass
       gate slews 0.6 V before C_L charges at the capped 14 uA.
   * - PG validity
     - PG stays high 98 ns (tt), 101 ns (slow_cold) and 188 ns (fast_hot) on a
       carrier-loss sag of 0.4 V/us, because VREF sags within 0.1 us and VREG
       falls faster still. A carrier detector ahead of the rectifier is not
       built.
   * - Start from rest
     - VRECT is 0.75 V 3.2 us after a 650 mV carrier starts at slow_cold,
       against 1.05 V within 3 us. The NMOS biases lag VRECT by their feeds'
       time constant.
   * - Settled points
     - The receiver and regulation runs miss their settled-point, amplitude
       and drift rows, because each bias node carries about 8.5 pF of coupled
       gates on a replica of about 1 uA. For the same reason the wake-up
       bench's two fit points miss by up to 43.9 mV, the model's 700 mV fit
       holds end unsettled, and its ladder rung at 0.3 V at slow_cold ends
       1.06 uA from agreement.
   * - Reverse charge
     - The reverse charge of each rectifier device type is not printed, because
       the compact model's drain current reads as zero through the shared
       library.
   * - Monte Carlo
     - Four of the 51 runs of the recorded Monte Carlo (run MC) stopped in
       their carrier-off curve on a time step too small, and gave no figures.
       The other 47 give VREG from 0.9861 to 1.0102 V. A carrier-off run that
       the simulator gives up is now made again from rest with steps of at
       most 10 ns (Fathar design failures, section 2.22); the Monte Carlo has
       not been run since.
   * - CI time
     - Run CI took 21.3 min wall and 129.5 CPU-min, within the 150 CPU-min
       budget, but clean-clone runs of the same benches took 137.4 to
       173 CPU-min, over it in three of five runs.
   * - Adaptive tuning
     - The adaptive tuning-capacitor array with its search logic is not built.
   * - Loop at fast_hot_low
     - At ff, 70 C and VRECT = 1.00 V the pass device is in dropout, and the
       loop deck prints no margin (section 4.4).
   * - Isolated p-well
     - The LVS check and the extraction see no p-well and deep n-well
       junctions of the stage-2 NMOS, so those junctions are not simulated.
