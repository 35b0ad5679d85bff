* load_step.sp    LDO release, inrush and sensor load steps

* Case A releases READY at 1 us with 10 uA of load, then steps the sensor from
* 10 to 100 uA at 6 us and back at 9 us. Case B repeats the release and takes
* the 100 uA step 0.5 us after VREG first reaches 0.92 V. The feed is raised so
* that VRECT equals vdd at the 10 uA of the release, so it sags by up to
* 0.18 V during the 100 uA step.

.param step_b=20u

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
Vvdd    vddref 0      {vdd}
Rvdd    vddref 0      1Meg
Vsup    supply 0      {vdd}
Rsup    supply VRECT  2k
Xrect   0      0      VRECT  0 fathar_rectifier

* ----------------------------------------------------------------------------
* Reference stand-in
* ----------------------------------------------------------------------------
Vref    refsrc 0      0.8
Rref    refsrc VREF   100k
Cref    VREF   0      1p
Ibias   IBIAS  0      200n
Vready  readyramp 0   pwl(0 0 1u 0 1.001u {vdd})
* held at 0 V except while the feed is solved with READY high
Vforce  readysrc readyramp 0
Rready  readysrc READY 1k
Vpd     pdsrc  0      0
Rpd     pdsrc  PD     1k

* ----------------------------------------------------------------------------
* Regulator and sensor
* ----------------------------------------------------------------------------
Xdut    VRECT 0 VREF IBIAS READY PD VREG fathar_regulator
Rload   VREG   0      100k
IsensA  VREG   0      pwl(0 0 6u 0 6.01u 90u 9u 90u 9.01u 0)
IsensB  VREG   0      pwl(0 0 {step_b} 0 {step_b+10n} 90u)

.save v(vddref) v(VRECT) v(VREG) i(Vsup) @r.xdut.xcl.r1[i]

.control
set failed = 0

* ----------------------------------------------------------------------------
* Feed
* ----------------------------------------------------------------------------
op
let vdd_now = v(vddref)
set vdd_value = "$&vdd_now"
alter Vforce dc = $vdd_value
op
let source = $vdd_value + 2000 * (-i(Vsup))
set source_value = "$&source"
repeat 3
  alter Vsup dc = $source_value
  op
  let source = $vdd_value + 2000 * (-i(Vsup))
  set source_value = "$&source"
end
alter Vsup dc = $source_value
op
let vrect_error = abs(v(VRECT) - $vdd_value)
if vrect_error > 0.005
  set failed = 1
  echo "error: the feed did not bring VRECT to vdd"
end
alter Vforce dc = 0

* ----------------------------------------------------------------------------
* Case A
* ----------------------------------------------------------------------------
tran 2n 12u
let vreg = v(VREG)
let into_cl = @r.xdut.xcl.r1[i]

* first rise past 0.92 V
let above = vreg ge 0.92
let rise_a = vecmin(above * time + (1 - above) * 1)
if (rise_a le 1e-6) or (rise_a ge 6e-6)
  set failed = 1
  echo "error: VREG of case A did not reach 0.92 V before the step"
end
let after_a = time ge rise_a
let min_a = vecmin(after_a * vreg + (1 - after_a) * 10)
let max_a = vecmax(after_a * vreg)

* inrush and settling, both before the step at 6 us
let release = (time gt 1e-6) and (time lt 6e-6)
let inrush = vecmax(release * into_cl) * 1e6
let final = -1
let supply_current = -1
meas tran final avg v(VREG) from=5.5u to=6u
meas tran supply_current avg i(Vsup) from=5.5u to=6u
let quiescent = (-supply_current - final / 100k) * 1e6
if (final lt 0.97) or (final gt 1.03)
  set failed = 1
  echo "error: VREG of case A has not settled before the step"
end
let outside = release and (abs(vreg - final) gt 0.01 * final)
let last = vecmax(outside * time)
if (last le 1e-6) or (last ge 5.5e-6)
  set failed = 1
  echo "error: settling of case A not found"
end
let settle = (last - 1e-6) * 1e6
let step_at = rise_a + 0.5e-6
set step_value = "$&step_at"
set rise_a_value = "$&rise_a"
set min_a_value = "$&min_a"
set max_a_value = "$&max_a"
set inrush_value = "$&inrush"
set settle_value = "$&settle"
set quiescent_value = "$&quiescent"

* ----------------------------------------------------------------------------
* Case B
* ----------------------------------------------------------------------------
* the reset drops the solved feed, so it is applied again
alterparam step_b = $step_value
reset
alter Vsup dc = $source_value
tran 2n 5.9u
let vreg = v(VREG)
let above = vreg ge 0.92
let rise_b = vecmin(above * time + (1 - above) * 1)
let offset = abs(rise_b - $rise_a_value)
if (rise_b le 1e-6) or (rise_b ge 5e-6) or (offset gt 20e-9)
  set failed = 1
  echo "error: case B did not repeat the release of case A"
end
let after_b = time ge rise_b
let min_b = vecmin(after_b * vreg + (1 - after_b) * 10)
let max_b = vecmax(after_b * vreg)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $failed eq 0
  let step_min = $min_a_value
  if min_b lt step_min
    let step_min = min_b
  end
  let step_max = $max_a_value
  if max_b gt step_max
    let step_max = max_b
  end
  let rise_us = ($rise_a_value - 1e-6) * 1e6
  echo "vreg_min_a_v = $min_a_value"
  echo "vreg_min_b_v = $&min_b"
  echo "vreg_step_min_v = $&step_min"
  echo "vreg_step_max_v = $&step_max"
  echo "rise_092_us = $&rise_us"
  echo "inrush_ua = $inrush_value"
  echo "release_settle_us = $settle_value"
  echo "quiescent_ua = $quiescent_value"
end
.endc

.end
