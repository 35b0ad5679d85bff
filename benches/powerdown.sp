* powerdown.sp    Supply current with power-down asserted

* ----------------------------------------------------------------------------
* Supply and cells
* ----------------------------------------------------------------------------
VSUP  SUP 0 {vdd}
RSUP  SUP VRECT 2k
Xrect 0 0 VRECT 0 fathar_rectifier

VMREF VRECT VREF_SUP 0
VMREG VRECT VREG_SUP 0
VMRST VRECT VRST_SUP 0
Xref  VREF_SUP 0 PD TRIM3 TRIM2 TRIM1 TRIM0 VREF IBLDO IBRST READY fathar_reference
Xreg  VREG_SUP 0 VREF IBLDO READY PD VREG fathar_regulator
Xrst  VRST_SUP 0 VREG VREF IBRST READY PD PG fathar_reset
Xlim  VRECT 0 fathar_limiter

* ----------------------------------------------------------------------------
* Sensor and static inputs
* ----------------------------------------------------------------------------
RLOAD VREG 0 100k
CPG   PG 0 50f
RPD   VRECT PD 1k
RT3   VRECT TRIM3 1k
RT2   TRIM2 0 1k
RT1   TRIM1 0 1k
RT0   TRIM0 0 1k

.control
save time i(vmref) i(vmreg) i(vmrst) i(vsup) v(vreg) v(vrect)

* The row is stated at VRECT = 2.2 V. The limiter and the rectifier pull the
* 2 kOhm feed down, so the source is raised until VRECT is there. The
* current at 2.2 V is read with the feed shorted, because the limiter's
* slope of a few tens of Ohms makes a search through 2 kOhm crawl; the
* limiter's few milliamps then set the source near 10 V.
alter RSUP = 1m
alter VSUP dc = 2.2
op
let short_current = -i(VSUP)
set short_text = "$&short_current"
let source = 2.2 + 2000 * short_current
set source_text = "$&source"
alter RSUP = 2k

* The operating point through the feed settles a few tens of millivolts away
* from the transient, so the source is corrected from transient runs, first
* with the limiter's slope near 2.2 V (about 1 mA per 40 mV) and then by a
* secant through the last two runs.
set vrect_error = 1
set runs = 0
set last_source = 0
set last_vrect = 0
while ($vrect_error > 0.002) and ($runs < 4)
  alter VSUP dc = $source_text
  set source_used = $source_text
  tran 50n 40u
  let vrect_avg = -1
  let supply_avg = 0
  meas tran vrect_avg avg v(vrect) from=30u to=40u
  meas tran supply_avg avg i(vsup) from=30u to=40u
  let error = 2.2 - vrect_avg
  let error_now = abs(error)
  set vrect_error = "$&error_now"
  if $runs = 0
    let source = $source_text + error * (1 + 2000 / 40)
  else
    let gain = ($source_text - $last_source) / (vrect_avg - $last_vrect)
    let source = $source_text + error * gain
  end
  set last_source = $source_text
  set last_vrect = "$&vrect_avg"
  set source_text = "$&source"
  let count = $runs + 1
  set runs = "$&count"
end
meas tran iref avg i(vmref) from=30u to=40u
meas tran ireg avg i(vmreg) from=30u to=40u
meas tran irst avg i(vmrst) from=30u to=40u
meas tran vreg max v(vreg) from=30u to=40u
let reference_na = iref*1e9
let regulator_na = ireg*1e9
let reset_na = irst*1e9
let current_na = reference_na + regulator_na + reset_na
echo "reference_na = $&reference_na"
echo "regulator_na = $&regulator_na"
echo "reset_na = $&reset_na"
echo "vreg_max_v = $&vreg"
echo "vrect_v = $&vrect_avg"
echo "source_v = $source_used"
echo "feed_runs = $runs"
if abs(vrect_avg - 2.2) lt 0.005
  echo "current_na = $&current_na"
else
  echo "error: VRECT is not at 2.2 V"
end
.endc
.end
