* reset.sp    Power-on reset thresholds, delay and gating

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
VSUP    SUP     0       DC {vdd}
RSUP    SUP     VRECT   2k
Xrect   0 0 VRECT 0 fathar_rectifier

* ----------------------------------------------------------------------------
* References and trim
* ----------------------------------------------------------------------------
* XREFA runs and feeds X1 and X2. XREFB is powered down with X3, as in the
* macro, so X3's bias sink is off. Each TRIM pin is tied through 1 kOhm to
* VRECT (bit set) or to VSS, and the other resistor of the pair (1 TOhm)
* stands for the open tie.
XREFA   VRECT 0 PDA TRIM3 TRIM2 TRIM1 TRIM0 VREF IBIAS2 IBIAS1 READYA fathar_reference
XREFB   VRECT 0 PD3 TRIM3 TRIM2 TRIM1 TRIM0 VREFB IBLDOB IBIAS3 READYB fathar_reference
RT3H    VRECT   TRIM3   1k
RT3L    TRIM3   0       1T
RT2H    VRECT   TRIM2   1T
RT2L    TRIM2   0       1k
RT1H    VRECT   TRIM1   1T
RT1L    TRIM1   0       1k
RT0H    VRECT   TRIM0   1T
RT0L    TRIM0   0       1k
RPDA    0       PDA     1k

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
* X1 takes READY from the reference, X2 has READY held low and X3 has PD
* high with READY high.
VHIGH   HIGH    0       DC {vdd}
RPD1    0       PD1     1k
RRDY2   0       READY2  1k
RPD2    0       PD2     1k
RRDY3   HIGH    READY3  1k
RPD3    HIGH    PD3     1k
CREFB   VREFB   0       5f
CIBLB   IBLDOB  0       5f

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* X1 runs, X2 waits for READY and X3 is powered down.
X1      VRECT 0 VREG VREF IBIAS1 READYA PD1 PG1 fathar_reset
X2      VRECT 0 VREG VREF IBIAS2 READY2 PD2 PG2 fathar_reset
X3      VRECT 0 VREG VREF IBIAS3 READY3 PD3 PG3 fathar_reset
CPG1    PG1     0       100f
CPG2    PG2     0       100f
CPG3    PG3     0       100f

.save v(VREG) v(VREF) v(PG1) v(PG2) v(PG3) v(READYA)

.control
* Gmin and source stepping fail on the reference here at slow_cold, so the
* operating points come from a 15 us start-up with the supplies ramped. The
* first one places the trim as in the loop deck, from code 8 to the code
* nearest VREF = 0.8 V, so that the thresholds judge the reset and not the
* reference's spread.
optran 0 0 0 20n 15u 2u
op
let code = 8 + floor((0.8 - v(VREF)) / (0.011 * v(VREF)) + 0.5)
let code = max(0, min(15, code))
set trim_code = "$&code"
let bit3 = floor(code / 8)
let bit2 = floor((code - 8 * bit3) / 4)
let bit1 = floor((code - 8 * bit3 - 4 * bit2) / 2)
let bit0 = code - 8 * bit3 - 4 * bit2 - 2 * bit1
foreach bit 3 2 1 0
  let high = 1e3 + (1 - bit{$bit}) * 1e12
  let low = 1e3 + bit{$bit} * 1e12
  alter RT{$bit}H = $&high
  alter RT{$bit}L = $&low
end
echo "trim_code = $trim_code"
* Largest step 10 ns: with 20 ns the comparator's edge near the falling trip
* stopped the run at fast_hot with a time step too small.
tran 5n 52u 0 10n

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
