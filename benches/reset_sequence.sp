* reset_sequence.sp    Power-good validity on a supply ramp and a carrier loss

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
* The feed ramps to vdd in 20 us and is opened at 40 us, as a lost carrier
* would leave it. C_S then carries the 100 uA load alone.
VSUP  SUP 0 pwl(0 0 20u {vdd})
RSUP  SUP VRECT r='time < 40u ? 2k : 1T'
Xrect 0 0 VRECT 0 fathar_rectifier
Xlim  VRECT 0 fathar_limiter

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
Xref  VRECT 0 PD TRIM3 TRIM2 TRIM1 TRIM0 VREF IBLDO IBRST READY fathar_reference
Xreg  VRECT 0 VREF IBLDO READY PD VREG fathar_regulator
Xrst  VRECT 0 VREG VREF IBRST READY PD PG fathar_reset
RLOAD VREG 0 10k
CPG   PG 0 50f
RPD   PD 0 1k
RT3   VRECT TRIM3 1k
RT2   TRIM2 0 1k
RT1   TRIM1 0 1k
RT0   TRIM0 0 1k

.control
save time v(vreg) v(vref) v(pg) v(vrect)
tran 10n 46u
meas tran vref_final avg v(vref) from=35u to=40u
meas tran vreg_final avg v(vreg) from=35u to=40u
meas tran pg_final avg v(pg) from=35u to=40u
* PG counts as high above 0.45 V, the switching point of a gate on a 0.9 V rail
let low = (v(vreg) lt 0.87) + (v(vref) lt 0.95*vref_final)
let invalid = (v(pg) gt 0.45) * (low gt 0)
meas tran invalid_time integ invalid from=0 to=46u
meas tran pg_fall when v(pg)=0.45 fall=last
meas tran vreg_at_fall find v(vreg) when v(pg)=0.45 fall=last
let pg_invalid_ns = invalid_time*1e9
echo "vref_v = $&vref_final"
echo "vreg_v = $&vreg_final"
echo "power_good_v = $&pg_final"
echo "vreg_at_pg_fall_v = $&vreg_at_fall"
if pg_final gt 0.9
  echo "pg_invalid_ns = $&pg_invalid_ns"
end
.endc
.end
