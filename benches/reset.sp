* reset.sp    Power-on reset thresholds, delay and gating

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
VSUP    SUP     0       DC {vdd}
RSUP    SUP     VRECT   2k
Xrect   0 0 VRECT 0 fathar_rectifier

* ----------------------------------------------------------------------------
* Reference stand-in
* ----------------------------------------------------------------------------
VREFS   REFS    0       DC 0.8
RREF    REFS    VREF    100k
IBIAS1  IBIAS1  0       DC 200n
IBIAS2  IBIAS2  0       DC 200n
IBIAS3  IBIAS3  0       DC 200n

* ----------------------------------------------------------------------------
* VREG drive
* ----------------------------------------------------------------------------
* Triangle from 0.7 to 1.05 V and back, 20 us each way, then a step from
* 0.85 to 0.98 V with a 10 ns edge at 48 us.
VREGS   REGS    0       PWL(0 0.7  2u 0.7  22u 1.05  42u 0.7  43u 0.85
+                           48u 0.85  48.01u 0.98  52u 0.98)
RREG    REGS    VREG    1k
CREG    VREG    0       20p

* ----------------------------------------------------------------------------
* Control levels
* ----------------------------------------------------------------------------
VHIGH   HIGH    0       DC {vdd}
RRDY1   HIGH    READY1  1k
RPD1    0       PD1     1k
RRDY2   0       READY2  1k
RPD2    0       PD2     1k
RRDY3   HIGH    READY3  1k
RPD3    HIGH    PD3     1k

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* X1 runs, X2 waits for READY and X3 is powered down.
X1      VRECT 0 VREG VREF IBIAS1 READY1 PD1 PG1 fathar_reset
X2      VRECT 0 VREG VREF IBIAS2 READY2 PD2 PG2 fathar_reset
X3      VRECT 0 VREG VREF IBIAS3 READY3 PD3 PG3 fathar_reset
CPG1    PG1     0       100f
CPG2    PG2     0       100f
CPG3    PG3     0       100f

.save v(VREG) v(PG1) v(PG2) v(PG3)

.control
tran 5n 52u 0 20n

* PG is judged at half of VREG, its own supply.
let pg_mid = v(PG1) - 0.5 * v(VREG)

* A failed measurement keeps the value set here.
let rise_at   = -1
let fall_at   = -1
let step_at   = -1
let delay_s   = -1
let gated2    = -1
let gated3    = -1
meas tran rise_at find v(VREG) when pg_mid=0 rise=1
meas tran fall_at find v(VREG) when pg_mid=0 fall=1
meas tran delay_s trig v(VREG) val=0.915 rise=1 td=47u targ pg_mid val=0 rise=1 td=47u
meas tran gated2  max v(PG2)
meas tran gated3  max v(PG3)

if ( rise_at > 0.8 ) and ( rise_at < 1.05 ) and ( fall_at > 0.7 ) and ( fall_at < rise_at )
  let rise_v = rise_at
  let fall_v = fall_at
  let hysteresis_mv = ( rise_at - fall_at ) * 1e3
  echo "rise_v = $&rise_v"
  echo "fall_v = $&fall_v"
  echo "hysteresis_mv = $&hysteresis_mv"
end
if delay_s > 0
  let delay_us = delay_s * 1e6
  echo "delay_us = $&delay_us"
end
if ( gated2 > -0.5 ) and ( gated3 > -0.5 )
  let pg_gated_max_v = gated2
  if gated3 > gated2
    let pg_gated_max_v = gated3
  end
  echo "pg_gated_max_v = $&pg_gated_max_v"
end
.endc

.end
