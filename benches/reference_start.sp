* reference_start.sp    Reference start-up after power-down and on a supply ramp

* ----------------------------------------------------------------------------
* Case A: supply settled, PD released at 2 us
* ----------------------------------------------------------------------------
VSUPA   SUPA    0       DC {vdd}
RSUPA   SUPA    VRECTA  2k
XrectA  0 0 VRECTA 0 fathar_rectifier
VPDA    PDSA    0       PWL(0 {vdd} 2u {vdd} 2.001u 0)
RPDA    PDSA    PDA     1k
VT3A    T3SA    0       DC {vdd}
RT3A    T3SA    TRIM3A  1k
RT2A    0       TRIM2A  1k
RT1A    0       TRIM1A  1k
RT0A    0       TRIM0A  1k
XDLDOA  IBLDOA  IBLDOA  VRECTA  VRECTA  sg13_hv_pmos w=2u l=2u
XDRSTA  IBRSTA  IBRSTA  VRECTA  VRECTA  sg13_hv_pmos w=2u l=2u
XrefA   VRECTA 0 PDA TRIM3A TRIM2A TRIM1A TRIM0A VREFA IBLDOA IBRSTA READYA
+       fathar_reference

* ----------------------------------------------------------------------------
* Case B: PD low, source ramped from 0 to vdd in 20 us
* ----------------------------------------------------------------------------
VSUPB   SUPB    0       PWL(0 0 20u {vdd})
RSUPB   SUPB    VRECTB  2k
XrectB  0 0 VRECTB 0 fathar_rectifier
RPDB    0       PDB     1k
RT3B    SUPB    TRIM3B  1k
RT2B    0       TRIM2B  1k
RT1B    0       TRIM1B  1k
RT0B    0       TRIM0B  1k
XDLDOB  IBLDOB  IBLDOB  VRECTB  VRECTB  sg13_hv_pmos w=2u l=2u
XDRSTB  IBRSTB  IBRSTB  VRECTB  VRECTB  sg13_hv_pmos w=2u l=2u
XrefB   VRECTB 0 PDB TRIM3B TRIM2B TRIM1B TRIM0B VREFB IBLDOB IBRSTB READYB
+       fathar_reference

.save v(VRECTA) v(VREFA) v(READYA) v(VRECTB) v(VREFB) v(READYB)

.control
tran 5n 30u

* ----------------------------------------------------------------------------
* Final values
* ----------------------------------------------------------------------------
set failed = 0
let final_a = -1
let final_b = -1
let ripple_a = -1
let ripple_b = -1
meas tran final_a  avg v(VREFA) from=28u to=30u
meas tran final_b  avg v(VREFB) from=28u to=30u
meas tran ripple_a pp  v(VREFA) from=28u to=30u
meas tran ripple_b pp  v(VREFB) from=28u to=30u
* A reference that has not settled by 28 us gets the run's length after its
* release (case A) or after the ramp (case B) as its settling time, which fails
* the row, and no other figure: a reference that never starts is a result.
set unsettled = 0
let unsettled_settle = 0
if (final_a lt 0.5) or (final_a gt 1.1) or (ripple_a lt 0) or (ripple_a gt 0.002*final_a)
  set unsettled = 1
  let unsettled_settle = 28
  echo "note: VREF of case A has not settled by 28 us"
end
if (final_b lt 0.5) or (final_b gt 1.1) or (ripple_b lt 0) or (ripple_b gt 0.002*final_b)
  set unsettled = 1
  if unsettled_settle lt 10
    let unsettled_settle = 10
  end
  echo "note: VREF of case B has not settled by 28 us"
end
if $unsettled eq 1
  echo "settle_us = $&unsettled_settle"
  quit 0
end

* ----------------------------------------------------------------------------
* Settling
* ----------------------------------------------------------------------------
* The last sample outside the 1% band gives the settling time, so an
* overshoot counts as well as a slow rise.
let outside_a = (abs(v(VREFA) - final_a) gt 0.01*final_a) and (time gt 2e-6)
let last_a = vecmax(outside_a * time)
let outside_b = abs(v(VREFB) - final_b) gt 0.01*final_b
let last_b = vecmax(outside_b * time)
if (last_a le 2e-6) or (last_a ge 28e-6) or (last_b le 0) or (last_b ge 28e-6)
  set failed = 1
  echo "error: settling of VREF not found"
end
let pd_settle = (last_a - 2e-6) * 1e6
let ramp_settle = (last_b - 20e-6) * 1e6
if ramp_settle lt 0
  let ramp_settle = 0
end

* ----------------------------------------------------------------------------
* READY
* ----------------------------------------------------------------------------
* READY must be low in power-down and must not rise before VREF is within
* 95% of its final value, in either case. Below 0.6 V of VRECT no device
* conducts and the logic levels are set by leakage, so they are not judged.
let high_a = v(READYA) gt 0.5*v(VRECTA)
let high_b = (v(READYB) gt 0.5*v(VRECTB)) and (v(VRECTB) gt 0.6)
let first_a = vecmin(high_a * time + (1 - high_a))
let lowest_a = vecmin(high_a * v(VREFA) / final_a + (1 - high_a) * 10)
let lowest_b = vecmin(high_b * v(VREFB) / final_b + (1 - high_b) * 10)
if (first_a le 2e-6) or (first_a ge 28e-6) or (vecmax(high_b) lt 1)
  set failed = 1
  echo "error: READY did not rise after the start"
end
let ready_delay = (first_a - 2e-6) * 1e6
let ready_vref = 100 * lowest_a
if lowest_b lt lowest_a
  let ready_vref = 100 * lowest_b
end

if $failed eq 0
  let settle = pd_settle
  if ramp_settle gt pd_settle
    let settle = ramp_settle
  end
  echo "pd_settle_us = $&pd_settle"
  echo "ramp_settle_us = $&ramp_settle"
  echo "settle_us = $&settle"
  echo "ready_delay_us = $&ready_delay"
  echo "ready_vref_pct = $&ready_vref"
  echo "vref_v = $&final_a"
end
.endc

.end
