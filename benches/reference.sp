* reference.sp    Reference trim at 27 C and drift from 0 to 70 C

.param bit3=1 bit2=0 bit1=0 bit0=0

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
VSUP    SUP     0       DC {vdd}
RSUP    SUP     VRECT   2k
Xrect   0 0 VRECT 0 fathar_rectifier

* ----------------------------------------------------------------------------
* Power-down and trim pins
* ----------------------------------------------------------------------------
VPD     PDS     0       DC 0
RPD     PDS     PD      1k
VT3     T3S     0       DC {bit3*vdd}
RT3     T3S     TRIM3   1k
VT2     T2S     0       DC {bit2*vdd}
RT2     T2S     TRIM2   1k
VT1     T1S     0       DC {bit1*vdd}
RT1     T1S     TRIM1   1k
VT0     T0S     0       DC {bit0*vdd}
RT0     T0S     TRIM0   1k

* ----------------------------------------------------------------------------
* Reference with its bias loads
* ----------------------------------------------------------------------------
* Each sink feeds a diode-connected PMOS, as in the LDO and the reset.
XDLDO   IBLDO   IBLDO   VRECT   VRECT   sg13_hv_pmos w=2u l=2u
XDRST   IBRST   IBRST   VRECT   VRECT   sg13_hv_pmos w=2u l=2u
Xref    VRECT 0 PD TRIM3 TRIM2 TRIM1 TRIM0 VREF IBLDO IBRST READY fathar_reference

.save v(VREF) v(READY) v(VRECT)

* Every run starts from an operating point, which converges several times
* faster from near the running state.
.nodeset v(Xref.VNG)=0.6 v(Xref.VPG)={vdd-0.8} v(Xref.T)=0 v(Xref.X)={vdd} v(VREF)=0.8

.control

* ----------------------------------------------------------------------------
* Code 8 at the corner's own temperature
* ----------------------------------------------------------------------------
set failed = 0
tran 10n 1u
let vread = -1
let ready_end = -1
meas tran vread avg  v(VREF)  from=0.8u to=1u
meas tran ready_end find v(READY) at=0.99u
let vrect_end = v(VRECT)[length(time)-1]
if (vread lt 0.5) or (vread gt 1.1) or (ready_end lt 0.5*vrect_end)
  set failed = 1
  echo "error: no settled VREF at the corner temperature"
end
set vref_corner = "$&vread"

* ----------------------------------------------------------------------------
* Every code at 27 C
* ----------------------------------------------------------------------------
* Each reading must rise above the one before it, which also shows that it
* comes from a new run. READY must be high at the end of every run, so a
* reading from a stuck start-up is refused. The code nearest 0.800 V is kept.
set best_code = -1
set best_error = 1
set previous = 0
set max_step = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*b3
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0
  reset
  set temp = 27
  tran 10n 1u
  let vread = -1
  let ready_end = -1
  meas tran vread avg  v(VREF)  from=0.8u to=1u
  meas tran ready_end find v(READY) at=0.99u
  let vrect_end = v(VRECT)[length(time)-1]
  if (vread lt 0.5) or (vread gt 1.1) or (ready_end lt 0.5*vrect_end)
    set failed = 1
    echo "error: no settled VREF at code $code"
  end
  if $code gt 0
    let step = vread - $previous
    if step le 0
      set failed = 1
      echo "error: VREF does not rise from code $code - 1 to $code"
    end
    if step gt $max_step
      set max_step = "$&step"
    end
  else
    set vref_code0 = "$&vread"
  end
  if $code eq 8
    set vref_code8 = "$&vread"
  end
  let distance = abs(vread - 0.8)
  if distance lt $best_error
    set best_error = "$&distance"
    set best_code = $code
    set vref_trimmed = "$&vread"
  end
  set previous = "$&vread"
end
set vref_code15 = "$previous"

* ----------------------------------------------------------------------------
* Trimmed code from 0 to 70 C
* ----------------------------------------------------------------------------
let b3 = floor($best_code/8)
let b2 = floor($best_code/4) - 2*b3
let b1 = floor($best_code/2) - 2*floor($best_code/4)
let b0 = $best_code - 2*floor($best_code/2)
set bits = ( $&b3 $&b2 $&b1 $&b0 )
set vref_low = $vref_trimmed
set vref_high = $vref_trimmed
foreach t 0 10 20 30 40 50 60 70
  alterparam bit3 = $bits[1]
  alterparam bit2 = $bits[2]
  alterparam bit1 = $bits[3]
  alterparam bit0 = $bits[4]
  reset
  set temp = $t
  tran 10n 1u
  let vread = -1
  let ready_end = -1
  meas tran vread avg  v(VREF)  from=0.8u to=1u
  meas tran ready_end find v(READY) at=0.99u
  let vrect_end = v(VRECT)[length(time)-1]
  if (vread lt 0.5) or (vread gt 1.1) or (ready_end lt 0.5*vrect_end)
    set failed = 1
    echo "error: no settled VREF at $t C"
  end
  if vread lt $vref_low
    set vref_low = "$&vread"
  end
  if vread gt $vref_high
    set vref_high = "$&vread"
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $failed eq 0
  let drift = ($vref_high - $vref_low) / ($vref_trimmed * 70) * 1e6
  let step_pct = $max_step / $vref_trimmed * 100
  let span_pct = ($vref_code15 - $vref_code0) / $vref_trimmed * 100
  echo "drift_ppm_per_c = $&drift"
  echo "trim_code = $best_code"
  echo "vref_v = $vref_trimmed"
  echo "vref_untrimmed_v = $vref_code8"
  echo "vref_corner_v = $vref_corner"
  echo "trim_step_pct = $&step_pct"
  echo "trim_span_pct = $&span_pct"
end
.endc

.end
