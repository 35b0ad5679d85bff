* regulator_loop.sp    LDO loop gain and phase margin at 10, 30 and 100 uA

* The loop is closed through the divider inside the cell, so the return ratio
* comes from a closed-loop AC run with the stimulus on VREF,
* T = v(fb) / (v(VREF) - v(fb)), fb being the divider tap and VREF the gate of
* the pair.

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
Vref    refsrc 0      dc 0.8 ac 1
Rref    refsrc VREF   100k
Cref    VREF   0      1p
Ibias   IBIAS  0      200n
Vready  readysrc 0    {vdd}
Rready  readysrc READY 1k
Vpd     pdsrc  0      0
Rpd     pdsrc  PD     1k

* ----------------------------------------------------------------------------
* Regulator and load
* ----------------------------------------------------------------------------
Xdut    VRECT 0 VREF IBIAS READY PD VREG fathar_regulator
Rload   VREG   0      100k

.save v(vddref) v(VRECT) v(VREG) v(VREF) v(xdut.fb) v(xdut.tail_ref) v(xdut.tail_fb) i(Vsup)

.control
set pm_least = 1e9
set gm_least = 1e9
set dc_least = 1e9
set faults = 0

foreach load 10 30 100
  if $load = 10
    alter Rload = 100k
  end
  if $load = 30
    alter Rload = 33.3k
  end
  if $load = 100
    alter Rload = 10k
  end

  * raise the feed until the loaded VRECT equals vdd
  op
  let vdd_now = v(vddref)
  set vdd_value = "$&vdd_now"
  let source = vdd_now + 2000 * (-i(Vsup))
  set source_value = "$&source"
  repeat 4
    alter Vsup dc = $source_value
    op
    let source = $vdd_value + 2000 * (-i(Vsup))
    set source_value = "$&source"
  end
  alter Vsup dc = $source_value
  op
  let vreg_now = v(VREG)
  let vrect_error = abs(v(VRECT) - $vdd_value)
  let tail_now = min(v(xdut.tail_ref), v(xdut.tail_fb))
  set tail_value = "$&tail_now"
  echo "vreg_{$load}u_v = $&vreg_now"
  if abs(vreg_now - 1.0) > 0.03
    let count = $faults + 1
    set faults = "$&count"
  end
  if vrect_error > 0.005
    let count = $faults + 1
    set faults = "$&count"
  end

  * return ratio; its phase is anchored where |T| is 40 dB, because at very
  * low frequency the finite rejection of the pair, not the loop, sets T
  ac dec 20 0.1 1G
  let t = v(xdut.fb) / (v(VREF) - v(xdut.fb))
  let tmag = db(t)
  let tph = 180 / pi * cph(t)
  let twrap = 180 / pi * ph(t)
  let dc_gain = -1e9
  let f40 = -1
  let fc = -1
  let f180 = -1
  meas ac dc_gain find tmag at=0.1
  meas ac f40 when tmag=40 fall=1
  meas ac fc when tmag=0 fall=1

  if dc_gain > -1e8
    echo "dc_gain_{$load}u_db = $&dc_gain"
    if dc_gain < $dc_least
      set dc_least = "$&dc_gain"
    end
  end
  if dc_gain < 60
    let count = $faults + 1
    set faults = "$&count"
  end

  if f40 > 0 & fc > 0
    let unwrap40 = 1e9
    let wrap40 = 1e9
    let phase_c = 1e9
    meas ac unwrap40 find tph at=f40
    meas ac wrap40 find twrap at=f40
    let tfix = tph - unwrap40 + wrap40
    meas ac phase_c find tfix at=fc
    meas ac f180 when tfix=-180 fall=1
    let pm = 180 + phase_c
    * a crossover phase above zero is no stable loop and counts as a fault
    if phase_c < 0 & unwrap40 < 1e8 & wrap40 < 1e8
      echo "crossover_{$load}u_hz = $&fc"
      echo "pm_{$load}u_deg = $&pm"
      if pm < $pm_least
        set pm_least = "$&pm"
      end
    else
      let count = $faults + 1
      set faults = "$&count"
    end
  else
    let count = $faults + 1
    set faults = "$&count"
  end

  if f180 > 0
    let mag180 = 1e9
    meas ac mag180 find tmag at=f180
    if mag180 < 1e8
      let gmargin = -mag180
      echo "gm_{$load}u_db = $&gmargin"
      if gmargin < $gm_least
        set gm_least = "$&gmargin"
      end
    end
  end
end

echo "tail_vds_v = $tail_value"
if $faults = 0
  echo "dc_gain_db = $dc_least"
  echo "phase_margin_deg = $pm_least"
  if $gm_least < 1e8
    echo "gain_margin_db = $gm_least"
  end
else
  echo "regulator_loop: $faults check(s) failed, no phase margin reported"
end
.endc

.end
