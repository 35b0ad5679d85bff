.. ===========================================================================
.. design_review.rst    Findings against the plan and their cover
.. ===========================================================================

===========================
Fathar design review record
===========================

The plan was read by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below is a failing case they
showed, with its severity, the fix taken or the reason for none, and the test or
run that covers it. A second review of the plan added the cases S1 to S5. The
cases D1 to D4 were found while the first circuit was designed. A review of the
first circuit and of the revised rectifier plan added E1 to E9 and A1 to A7.

1. Findings of the first review
===============================

The following table lists the first review's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Two stages give at most 1.23 V at 650 mV and slow_cold, and the
       chain-end devices peak below threshold
     - Serious
     - Every device type gets a shifted gate. Blocks work from 1.05 V, with
       LDO dropout at most 50 mV. A VRECT below 1.2 V is reported as a miss
     - ``regulation.vrect_min_v``, row internal_supply
   * - R2
     - A shift of a whole stage voltage turns devices on at the zero crossing
       and they conduct backwards
     - Serious
     - Gates are AC-coupled and bled to replica-set biases about 0.15 V below
       threshold at the zero crossing
     - efficiency row at every corner. The reverse charge of each device type
       is not yet printed
   * - R3
     - Stage-2 NMOS in the substrate carries about 0.15 V of body effect
     - Serious
     - Bodies are tied as the layout will tie them. The stage-2 NMOS sits in
       an isolated p-well tied to VD1 (a PMOS cannot switch there, see D2)
     - every carrier bench, on the extracted core, and LVS of the drawn core
   * - R4
     - Miller capacitor inside a two-stage amplifier leaves VREG as a third
       pole near 37 kHz
     - Serious
     - Miller capacitor from VREG to the first-stage output, a non-inverting
       driver, the pass device as the only inverting stage, C_L 19.8 pF
     - rows phase_margin and loop_gain, fault miller_to_supply
   * - R5
     - PG follows VREG while VREF is still low, so it asserts at 0.75 V
     - Serious
     - PG is gated by the reference's settled flag and by PD
     - row power_good_validity (``reset_sequence``), still missed on the sag
   * - R6
     - At VRECT = 0 no gate has its shift, and the model's fit extrapolates
     - Serious
     - Start from rest on the whole macro (every node at 0 V, PD low), pass
       gate held until READY
     - row startup_time (``startup``), and the model's ladder of held VRECT
       below the fit's range (row power_good_time)
   * - R7
     - Settling acceptance at 10 uA is out of reach with short pre-runs
     - Serious
     - VRECT held through a bench resistor during a least-squares search of
       40- to 80-cycle trials on the rectifier alone, then 200 cycles of the
       macro from the point found, projected error at most 1 mV and drift at
       most 0.25 mV
     - pytest cases of the slope and the drift, every carrier bench
   * - R8
     - The 1.2 V feed sags to about 1.05 V while C_L charges at 100 uA
     - Serious
     - Blocks work from 1.05 V, inrush at most 30 uA, the row judged at 10 uA
       with 100 uA printed
     - ``wakeup`` bench, row wakeup
   * - M1
     - The fault "reset divider taps swapped" moves PG by nanoseconds
     - Minor
     - Replaced by the reference start-up enabled by PD, for the model
     - fault reference_start_by_pd, which fails power_good_time and reference_startup at every corner
   * - M2
     - A linear fit at 10 and 100 uA misses 50 uA by 0.066 of the drop
     - Minor
     - Drop at 100 uA kept near 0.3 V
     - row model_agreement (``model``)
   * - M3
     - A threshold-referred limiter stack spreads 0.3 to 0.6 V over corners
     - Minor
     - Two diode-connected MOS mirrored onto the shunt gate, whose rhigh
       pull-down sets the knee
     - rows limiter_clamp, limiter_leakage and limiter_leakage_typical
   * - M4
     - The input pair's tail has under 4 U_T at slow_cold
     - Minor
     - Pair W/L 100, tail VDS printed
     - ``regulator_loop.tail_vds_v``
   * - M5
     - The trim range must cover the untrimmed spread
     - Minor
     - 16 codes of 1.1%, span 15.6 to 16.2%. Every code is run and checked
       monotonic, and the distance from 1.000 V is printed
     - pytest cases of the code pick, ``receiver.trim_error_mv``
   * - M6
     - The loop-gain deck had an ideal supply
     - Minor
     - Block decks feed VRECT through 2 kOhm onto the rectifier cell
     - ``regulator_loop``

2. Findings of the second review
================================

The following table lists the second review's cases and what became of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - A 10 to 100 uA load step right after PG rises collapses VREG, and no
       bench steps the load
     - Serious
     - The driver pull-down is capped only during release and is bypassed by a
       time ramp, so a load step gets full drive
     - row load_step (0.894 V at tt on the schematic)
   * - S2
     - At VRECT = 0 the gates have no shift, so C_S charges far too slowly for
       PG within 10 us
     - Serious
     - The NMOS biases are fed from VRECT, so the switches are biased from the
       first cycles (see E2). No auxiliary pump is used
     - rows startup_time and power_good_time (``model``)
   * - S3
     - A source follower of either polarity cannot drive the pass gate over
       the needed range
     - Serious
     - A common-source PMOS stage into a 1:2 NMOS mirror drives the gate from
       VSS to VRECT
     - ``load_step``, ``regulator_loop`` at every corner
   * - S4
     - At slow_cold the 2 kOhm feed leaves the LDO out of regulation, so the
       phase margin is measured on a dead loop
     - Serious
     - The feed is raised until the loaded VRECT equals the corner's vdd, and
       the deck prints no margin unless VREG is within 3% and the loop gain is
       at least 60 dB
     - rows phase_margin and loop_gain
   * - S5
     - The model would take block delays measured at a higher supply than a
       650 mV carrier gives
     - Serious
     - The model takes its delays from transistor runs of the blocks on the
       VRECT that its own 650 mV start makes
     - row power_good_time (``model``), ``make power-good-corners``

3. Findings during design
=========================

The following table lists faults of the plan found while the circuit was built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - Gates biased one stage away conduct in series from VRECT to VSS
       without a carrier: 0.47 mA at 1.5 V, 8.8 mA at 2.2 V
     - Serious
     - Replica clamps on the stage-1 NMOS and stage-2 PMOS biases, 13 uA left
       at 1.5 V (tt) and 55 uA at 2.2 V (fast_hot)
     - every block deck, fed onto the rectifier cell
   * - D2
     - A PMOS cannot replace the stage-2 NMOS: its gate would need a swing
       larger than the node it switches
     - Minor
     - The NMOS stays. It now sits in an isolated p-well at VD1 (see A2)
     - every carrier bench
   * - D3
     - VREF falls 5 to 7% within 0.4 us when VRECT falls at 0.4 V/us, so a
       comparator of VREG against VREF cannot keep PG valid on a carrier loss
     - Serious
     - Still open
     - row power_good_validity
   * - D4
     - The settle search's VRECT steps leave the reference and the LDO about
       1.5 us from balance, and the blocks' momentary current lags each step,
       so a one-pass search reads VREG 3% low and can settle on a false point
     - Serious
     - The search compares the rectifier with the blocks' settled current, and
       a second pass restarts the carrier at the first pass's answer
     - rows receiver_settled and regulation_settled

4. Findings on the first circuit
================================

The first circuit was read against the specification and the plan, and short runs
were made beside the project. The following table lists what they showed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The rectifier gives 27.9 uA at VRECT 1.00 V, 650 mV and slow_cold,
       where 106 uA is needed, because every gate sits 0.17 to 0.34 V below
       threshold at the zero crossing
     - Serious
     - Replica-set biases, the stage-2 NMOS in an isolated p-well, C_P of
       64 pF a side and 3 pF gate capacitors (failures 1.4 to 1.6)
     - rows regulation_min and regulation_mismatch_min, ``regulation.vrect_low_v``
   * - E2
     - No start from rest at 650 or 700 mV below fast_hot
     - Serious
     - The NMOS biases are fed from VRECT and the PMOS biases rest at VSS, so
       the switches are biased from the first cycles. A pump from the pins
       alone was tried and dropped (failures 1.5)
     - row startup_time (``startup`` at slow_cold), ``make power-good-corners``
   * - E3
     - The start-up ladder could not fail on its load
     - Serious
     - Replaced by the free-running start of the whole macro from rest
     - row startup_time
   * - E4
     - An unsettled point was reported as met at slow_cold
     - Serious
     - Every carrier bench prints the VRECT drift between its last two
       50-cycle windows, and the final run starts from the search's handed-over
       state. The rectifier's own bias recovery after a carrier start is not
       fixed (failures 1.9)
     - rows receiver_drift and regulation_drift
   * - E5
     - The limiter is not a diode stack
     - Serious
     - Two diode-connected MOS mirrored onto the shunt gate, with an rhigh
       pull-down
     - rows limiter_clamp, limiter_leakage and limiter_leakage_typical
   * - E6
     - The LDO was never benched near its lowest supply
     - Serious
     - The loop runs at the corner's vdd and at VRECT 1.10 V, and a DC check
       prints VREG at 1.00 V and 100 uA
     - rows phase_margin, loop_gain and dropout_vreg
   * - E7
     - Block decks used an ideal reference
     - Serious
     - ``regulator_loop``, ``load_step`` and ``reset`` use the reference cell,
       with the loop's stimulus in series with VREF
     - those decks
   * - E8
     - The power-down current was read at VRECT 1.928 V, not 2.2 V
     - Serious
     - The feed is raised until VRECT is 2.2 V, and the current is read from
       a transient
     - row powerdown_current
   * - E9
     - CI took 362 CPU-min, past what a 2-core machine can finish in 120 min
     - Serious
     - Searches run on the tuning, rectifier and limiter alone in a process
       of their own, and the macro runs only the final 200 cycles from the
       handed-over state
     - the landing's CI time, given with each release

5. Findings on the revised rectifier plan
=========================================

The following table lists the findings on the revised rectifier bias and
start-up.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - Bias nodes fed by under 1 uA take hundreds of cycles to settle
     - Serious
     - Bias nodes are decoupled to the rails they follow. Their recovery after a
       carrier starts from rest still takes about 1500 cycles, so the benches
       hand the searched state to the macro (failures 1.9)
     - rows receiver_settled, receiver_drift and their regulation twins
   * - A2
     - Two auxiliary stages cannot reach the stage-2 NMOS bias
     - Serious
     - The stage-2 NMOS sits in an isolated p-well at VD1, so its best bias is
       within 0.07 V of VRECT and no rail above VRECT is needed
     - row regulation_min, LVS of the drawn core
   * - A3
     - The loop at VRECT 1.00 V is in dropout by construction
     - Serious
     - Stability at 1.10 V, a DC check from 1.00 V, and the load step
     - rows phase_margin, dropout_vreg and load_step
   * - A4
     - The CI budget left out the model and the free start
     - Serious
     - The free start runs at slow_cold alone in CI, and the other corners are
       a recorded run
     - ``make power-good-corners``
   * - A5
     - A bench that exits on a missed acceptance loses its figures
     - Serious
     - Every figure is printed, and the settle and amplitude errors have rows
       of their own
     - rows receiver_settled and regulation_settled
   * - A6
     - A DC cross-coupled pump from the pins cannot reach its rail
     - Serious
     - Confirmed, also with coupled gates and isolated p-wells (0.66 V after
       3.3 us at slow_cold). No pump is used
     - failures 1.5
   * - A7
     - The pump sets the start at slow_cold
     - Serious
     - No pump, so the start is set by the VRECT-fed NMOS biases
     - row startup_time


6. Findings on the corners-closed circuit
=========================================

Of the findings on the corners-closed circuit, E15 is listed in the following
table. The others, E10 to E14, E16 and E17, are not yet recorded here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E15
     - The reset deck's 17.5 mV/us triangle adds the comparator's delay to
       the divider's VREF/16
     - Minor
     - Deck unchanged, since a stretch row gates nothing. The results give
       VREF/16
     - row reset_hysteresis (stretch)
