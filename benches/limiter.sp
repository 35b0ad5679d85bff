* limiter.sp    Shunt limiter clamp and leakage

* ----------------------------------------------------------------------------
* Clamp at 1 mA
* ----------------------------------------------------------------------------
* The three cases set VRECT themselves, so the corner's vdd is not used. The
* 1.5 V case is the limiter's share of the quiescent current at tt.
* The feed is 1.2 mA because the rectifier cell on the same node leaks up to
* 0.05 mA near 2 V with its pins at rest, and the limiter must carry 1 mA.
IA      0       VA      DC 1.2m
XrectA  0 0 VA 0 fathar_rectifier
VMA     VA      VAL     DC 0
XlimA   VAL 0 fathar_limiter

* ----------------------------------------------------------------------------
* Leakage at 1.35 V
* ----------------------------------------------------------------------------
VB      SB      0       DC 1.35
RB      SB      VB      10
XrectB  0 0 VB 0 fathar_rectifier
VMB     VB      VBL     DC 0
XlimB   VBL 0 fathar_limiter

* ----------------------------------------------------------------------------
* Leakage at 1.5 V
* ----------------------------------------------------------------------------
VC      SC      0       DC 1.5
RC      SC      VC      10
XrectC  0 0 VC 0 fathar_rectifier
VMC     VC      VCL     DC 0
XlimC   VCL 0 fathar_limiter

.save v(VA) i(VMA) i(VMB) i(VMC)

.control
tran 20n 20u

* A failed measurement keeps the value set here, so each figure is printed
* only when its measurement ran and the node has settled.
let clamp_avg = -1
let clamp_pp  = -1
let ia_avg    = -1
let ib_avg    = -1
let ic_avg    = -1
meas tran clamp_avg avg v(VA)   from=15u to=20u
meas tran clamp_pp  pp  v(VA)   from=15u to=20u
meas tran ia_avg    avg i(VMA)  from=15u to=20u
meas tran ib_avg    avg i(VMB)  from=15u to=20u
meas tran ic_avg    avg i(VMC)  from=15u to=20u

* The clamp counts only if the limiter itself carries at least 1 mA.
if ( clamp_avg > 1 ) and ( clamp_pp >= 0 ) and ( clamp_pp < 1e-3 ) and ( ia_avg > 1e-3 )
  let clamp_v = clamp_avg
  echo "clamp_v = $&clamp_v"
end
if ib_avg > -0.5
  let leakage_ua = ib_avg * 1e6
  echo "leakage_ua = $&leakage_ua"
end
if ic_avg > -0.5
  let leak_1v5_ua = ic_avg * 1e6
  echo "leak_1v5_ua = $&leak_1v5_ua"
end
.endc

.end
