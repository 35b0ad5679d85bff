* quiescent.sp    Active supply current of the support blocks

* ----------------------------------------------------------------------------
* Supply and cells
* ----------------------------------------------------------------------------
VSUP  SUP 0 {vdd}
RSUP  SUP VRECT 2k
Xrect 0 0 VRECT 0 fathar_rectifier

VMREF VRECT VREF_SUP 0
VMREG VRECT VREG_SUP 0
VMRST VRECT VRST_SUP 0
VMLIM VRECT VLIM_SUP 0
Xref  VREF_SUP 0 PD TRIM3 TRIM2 TRIM1 TRIM0 VREF IBLDO IBRST READY fathar_reference
Xreg  VREG_SUP 0 VREF IBLDO READY PD VREG fathar_regulator
Xrst  VRST_SUP 0 VREG VREF IBRST READY PD PG fathar_reset
Xlim  VLIM_SUP 0 fathar_limiter

* ----------------------------------------------------------------------------
* Sensor and static inputs
* ----------------------------------------------------------------------------
* 10 uA of load, taken off again below, keeps the loop inside its stable range
RLOAD VREG 0 100k
CPG   PG 0 50f
VPDS  PDS 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
RPD   PDS PD 1k
RT3   VRECT TRIM3 1k
RT2   TRIM2 0 1k
RT1   TRIM1 0 1k
RT0   TRIM0 0 1k

.control
save time i(vmref) i(vmreg) i(vmrst) i(vmlim) v(vreg)
tran 10n 20u
meas tran iref avg i(vmref) from=15u to=20u
meas tran ireg avg i(vmreg) from=15u to=20u
meas tran irst avg i(vmrst) from=15u to=20u
meas tran ilim avg i(vmlim) from=15u to=20u
meas tran vreg avg v(vreg) from=15u to=20u
let reference_ua = iref*1e6
let regulator_ua = (ireg - vreg/100e3)*1e6
let reset_ua = irst*1e6
let limiter_ua = ilim*1e6
let current_ua = reference_ua + regulator_ua + reset_ua + limiter_ua
echo "reference_ua = $&reference_ua"
echo "regulator_ua = $&regulator_ua"
echo "reset_ua = $&reset_ua"
echo "limiter_ua = $&limiter_ua"
echo "vreg_v = $&vreg"
if vreg gt 0.9
  echo "current_ua = $&current_ua"
end
.endc
.end
