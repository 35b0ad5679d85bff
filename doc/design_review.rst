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
cases D1 to D3 were found while the first circuit was designed.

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
     - Gates are AC-coupled and bled one stage away, so the zero-crossing drive
       is one stage voltage, not 1.5. Two device types are clamped by
       replicas near 0.45 V
     - efficiency row at every corner. The reverse charge of each device type
       is not yet printed
   * - R3
     - Stage-2 NMOS in the substrate carries about 0.15 V of body effect
     - Serious
     - Bodies are tied as the layout will tie them. The stage-2 NMOS stays in
       the substrate, twice as wide as stage 1's (a PMOS cannot switch there,
       see D2)
     - every carrier bench. LVS after layout is not built yet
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
     - row startup_time (``startup``). The model is not built yet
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
     - not built yet (the model)
   * - M2
     - A linear fit at 10 and 100 uA misses 50 uA by 0.066 of the drop
     - Minor
     - Drop at 100 uA kept near 0.3 V
     - row model_agreement, not built yet
   * - M3
     - A threshold-referred limiter stack spreads 0.3 to 0.6 V over corners
     - Minor
     - Long PMOS sensor into an rhigh pull-down on the shunt gate
     - rows limiter_clamp and limiter_leakage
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
     - Still open. The start from rest is measured (VRECT 0.162 V after 4 us
       at slow_cold), and an auxiliary gate-bias pump is not built
     - row startup_time. The PG time row needs the model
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
     - Not built yet: the model must take its delays from block runs fed by the
       650 mV Thevenin fit
     - the model, not built yet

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
     - The NMOS stays, with body effect, and is made wider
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

