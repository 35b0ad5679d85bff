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
save time i(vmref) i(vmreg) i(vmrst) v(vreg)
tran 50n 40u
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
echo "current_na = $&current_na"
.endc
.end
