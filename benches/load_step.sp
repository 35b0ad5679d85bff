* load_step.sp    LDO release, inrush and sensor load steps

* Case A releases PD at 0.5 us with 10 uA of load, so the LDO starts once the
* reference raises READY, then steps the sensor from 10 to 100 uA at 8 us and
* back at 11 us. Case B repeats the release and takes the 100 uA step 0.5 us
* after VREG first reaches 0.92 V. The feed is raised so that VRECT equals vdd
* at 10 uA once the blocks run, so it sags by up to 0.18 V during the 100 uA
* step. The reference is trimmed at the corner as in the loop deck.

.param step_b=20u
.csparam vdd_corner={vdd}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
Vsup    supply 0      {vdd}
Rsup    supply VRECT  2k
Xrect   0      0      VRECT  0 fathar_rectifier

* ----------------------------------------------------------------------------
* Reference and power-down
* ----------------------------------------------------------------------------
Xref    VRECT 0 PD TRIM3 TRIM2 TRIM1 TRIM0 VREF IBLDO IBRST READY fathar_reference
RT3H    VRECT  TRIM3  1k
RT3L    TRIM3  0      1T
RT2H    VRECT  TRIM2  1T
RT2L    TRIM2  0      1k
RT1H    VRECT  TRIM1  1T
RT1L    TRIM1  0      1k
RT0H    VRECT  TRIM0  1T
RT0L    TRIM0  0      1k
Vpdramp pdramp 0      pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
* held at 0 V except while the feed is solved with PD low
Vforce  pdsrc  pdramp 0
Rpd     pdsrc  PD     1k

* ----------------------------------------------------------------------------
* Regulator, reset and sensor
* ----------------------------------------------------------------------------
Xdut    VRECT 0 VREF IBLDO READY PD VREG fathar_regulator
Xrst    VRECT 0 VREG VREF IBRST READY PD PG fathar_reset
CPG     PG     0      50f
Rload   VREG   0      100k
IsensA  VREG   0      pwl(0 0 8u 0 8.01u 90u 11u 90u 11.01u 0)
IsensB  VREG   0      pwl(0 0 {step_b} 0 {step_b+10n} 90u)

.save v(supply) v(VRECT) v(VREG) v(VREF) i(Vsup) @r.xdut.xcl.r1[i]

.control
set failed = 0

* ----------------------------------------------------------------------------
* Feed and trim
* ----------------------------------------------------------------------------
* Gmin and source stepping fail on the reference with the regulator, so this
* operating point comes from a 15 us start-up with PD held low. The trim and
* the feed are changed with alter, because a reset reloads the models.
optran 0 0 0 20n 15u 2u
let vdd_now = vdd_corner
set vdd_value = "$&vdd_now"
alter Vforce dc = -$vdd_value
op
let source = $vdd_value + 2000 * (-i(Vsup))
set source_value = "$&source"

* Near the clamp, where the first op sees the feed drop more than 0.1 V, the
* limiter's slope of some 30 Ohm makes the placed feed miss, so a secant on
* VRECT finishes it there. Below the clamp the placed feed
* is exact, and a further op would not converge without a start-up run. Each
* op opens a new plot, so the secant keeps its values in variables.
let drop = $vdd_value - v(VRECT)
set drop_text = "$&drop"
if $drop_text > 0.1
  alter Vsup dc = $source_value
  op
  let v0 = v(VRECT)
  set v0_text = "$&v0"
  set s0_text = "$source_value"
  let s1 = $s0_text + 2 * ($vdd_value - $v0_text)
  set s1_text = "$&s1"
  repeat 6
    if abs($v0_text - $vdd_value) < 0.002
      break
    end
    alter Vsup dc = $s1_text
    op
    let v1 = v(VRECT)
    set v1_text = "$&v1"
    let s2 = $s1_text + ($vdd_value - $v1_text) * ($s1_text - $s0_text) / ($v1_text - $v0_text)
    set s0_text = "$s1_text"
    set v0_text = "$v1_text"
    set s1_text = "$&s2"
  end
  set source_value = "$s0_text"
end
let code = 8 + floor((0.8 - v(VREF)) / (0.011 * v(VREF)) + 0.5)
let code = max(0, min(15, code))
set trim_code = "$&code"
let bit3 = floor(code / 8)
let bit2 = floor((code - 8 * bit3) / 4)
let bit1 = floor((code - 8 * bit3 - 4 * bit2) / 2)
let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
set trim_bits = ( 3 "$&bit3" 2 "$&bit2" 1 "$&bit1" 0 "$&bit0" )

* Both cases start from a reloaded circuit, because nodes left floating in
* power-down otherwise start from different operating points and move the
* release by up to 0.8 us. The reset drops the feed and the trim, so both
* are applied after it.
reset
alter Vsup dc = $source_value
set field = 0
foreach entry $trim_bits
  if $field = 0
    set bit = $entry
    set field = 1
  else
    let high = 1e3 + (1 - $entry) * 1e12
    let low = 1e3 + $entry * 1e12
    alter RT{$bit}H = $&high
    alter RT{$bit}L = $&low
    set field = 0
  end
end

* ----------------------------------------------------------------------------
* Case A
* ----------------------------------------------------------------------------
optran 1 1 1 100n 10u 0
tran 2n 14u
let vreg = v(VREG)
let into_cl = @r.xdut.xcl.r1[i]

* first rise past 0.92 V
let above = vreg ge 0.92
let rise_a = vecmin(above * time + (1 - above) * 1)
if (rise_a le 0.5e-6) or (rise_a ge 8e-6)
  set failed = 1
  echo "error: VREG of case A did not reach 0.92 V before the step"
end
let after_a = time ge rise_a
let min_a = vecmin(after_a * vreg + (1 - after_a) * 10)
let max_a = vecmax(after_a * vreg)

* inrush and settling, both before the step at 8 us
let release = (time gt 0.5e-6) and (time lt 8e-6)
let inrush = vecmax(release * into_cl) * 1e6
let final = -1
let vrect_final = -1
meas tran final avg v(VREG) from=7.5u to=8u
meas tran vrect_final avg v(VRECT) from=7.5u to=8u
if (final lt 0.97) or (final gt 1.03)
  set failed = 1
  echo "error: VREG of case A has not settled before the step"
end
* the rectifier's bias nodes are still settling here, so VRECT is allowed
* 20 mV off the feed's operating point
if abs(vrect_final - $vdd_value) gt 0.02
  set failed = 1
  echo "error: VRECT of case A is not at vdd before the step"
end
let outside = release and (abs(vreg - final) gt 0.01 * final)
let last = vecmax(outside * time)
if (last le 0.5e-6) or (last ge 7.5e-6)
  set failed = 1
  echo "error: settling of case A not found"
end
let settle = (last - 0.5e-6) * 1e6
set vrect_text = "$&vrect_final"
let step_at = rise_a + 0.5e-6
set step_value = "$&step_at"
set rise_a_value = "$&rise_a"
set min_a_value = "$&min_a"
set max_a_value = "$&max_a"
set inrush_value = "$&inrush"
set settle_value = "$&settle"

* ----------------------------------------------------------------------------
* Case B
* ----------------------------------------------------------------------------
alterparam step_b = $step_value
reset
alter Vsup dc = $source_value
set field = 0
foreach entry $trim_bits
  if $field = 0
    set bit = $entry
    set field = 1
  else
    let high = 1e3 + (1 - $entry) * 1e12
    let low = 1e3 + $entry * 1e12
    alter RT{$bit}H = $&high
    alter RT{$bit}L = $&low
    set field = 0
  end
end
optran 1 1 1 100n 10u 0
tran 2n 7.9u
let vreg = v(VREG)
let above = vreg ge 0.92
let rise_b = vecmin(above * time + (1 - above) * 1)
let offset = abs(rise_b - $rise_a_value)
if (rise_b le 0.5e-6) or (rise_b ge 7e-6) or (offset gt 20e-9)
  set failed = 1
  echo "error: case B did not repeat the release of case A"
  echo "rise_b_s = $&rise_b"
  echo "rise_a_s = $rise_a_value"
end
let after_b = time ge rise_b
let min_b = vecmin(after_b * vreg + (1 - after_b) * 10)
let max_b = vecmax(after_b * vreg)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "trim_code = $trim_code"
if $failed eq 0
  let step_min = $min_a_value
  if min_b lt step_min
    let step_min = min_b
  end
  let step_max = $max_a_value
  if max_b gt step_max
    let step_max = max_b
  end
  let rise_us = ($rise_a_value - 0.5e-6) * 1e6
  echo "vreg_min_a_v = $min_a_value"
  echo "vreg_min_b_v = $&min_b"
  echo "vreg_step_min_v = $&step_min"
  echo "vreg_step_max_v = $&step_max"
  echo "rise_092_us = $&rise_us"
  echo "inrush_ua = $inrush_value"
  echo "release_settle_us = $settle_value"
  echo "vrect_step_v = $vrect_text"
end
.endc

.end
