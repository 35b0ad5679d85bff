* regulator_loop.sp    LDO loop gain, phase margin and low-supply output

* The loop is closed through the divider inside the cell, so the return ratio
* comes from a closed-loop AC run with the stimulus in series with VREF,
* T = v(fb) / (v(VREFI) - v(fb)), fb being the divider tap and VREFI the gate
* of the pair. The loop runs at 10, 30 and 100 uA, with VRECT first at vdd
* and then at 1.10 V. A last point reads VREG at VRECT = 1.00 V and 100 uA.
* The reference is first trimmed at the corner, from code 8 to the code
* nearest VREF = 0.8 V at vdd, because code 8 leaves VREG 3 to 4% off at
* slow_cold and fast_hot and the low-supply point would then judge the
* reference and not the regulator.

.param bit3=1 bit2=0 bit1=0 bit0=0
.csparam vdd_corner={vdd}

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
Vsup    supply 0      {vdd}
Rsup    supply VRECT  2k
Xrect   0      0      VRECT  0 fathar_rectifier

* ----------------------------------------------------------------------------
* Reference and trim
* ----------------------------------------------------------------------------
* Each TRIM pin is tied through 1 kOhm to VRECT (bit set) or to VSS. The
* other resistor of the pair is 1 TOhm and stands for the open tie. The trim
* and the feed are changed with alter, because a reset reloads the models.
Xref    VRECT 0 PD TRIM3 TRIM2 TRIM1 TRIM0 VREFO IBLDO IBRST READY fathar_reference
Vloop   VREFI  VREFO  dc 0 ac 1
RT3H    VRECT  TRIM3  {1k + (1 - bit3) * 1T}
RT3L    TRIM3  0      {1k + bit3 * 1T}
RT2H    VRECT  TRIM2  {1k + (1 - bit2) * 1T}
RT2L    TRIM2  0      {1k + bit2 * 1T}
RT1H    VRECT  TRIM1  {1k + (1 - bit1) * 1T}
RT1L    TRIM1  0      {1k + bit1 * 1T}
RT0H    VRECT  TRIM0  {1k + (1 - bit0) * 1T}
RT0L    TRIM0  0      {1k + bit0 * 1T}
Vpd     pdsrc  0      0
Rpd     pdsrc  PD     1k

* ----------------------------------------------------------------------------
* Regulator, reset and load
* ----------------------------------------------------------------------------
Xdut    VRECT 0 VREFI IBLDO READY PD VREG fathar_regulator
Xrst    VRECT 0 VREG VREFO IBRST READY PD PG fathar_reset
CPG     PG     0      50f
Rload   VREG   0      100k

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Neither the first Newton iteration, gmin stepping nor source stepping finds
* the operating point of the reference together with the regulator's hold
* switches, and nodesets gave points with tens of nanoamps unbalanced. Every
* operating point therefore comes from a 15 us start-up with the supplies
* ramped over 2 us, which is settled at every corner.

.control
optran 0 0 0 20n 15u 2u
set pm_least = 1e9
set gm_least = 1e9
set dc_least = 1e9
set dc_low_least = 1e9
set faults = 0
set off_point = none
set off_flag = 0
set tail_value = -1
let vdd_now = vdd_corner
set vdd_value = "$&vdd_now"

* ----------------------------------------------------------------------------
* Trim
* ----------------------------------------------------------------------------
* one LSB moves VREF by about 1.1%; the blocks' current read here also
* places the first feed
let source = $vdd_value + 2000 * 16e-6
set source_text = "$&source"
alter Vsup dc = $source_text
op
let blocks = -i(Vsup) - v(VREG) / 100k
set blocks_current = "$&blocks"
let code = 8 + floor((0.8 - v(VREFO)) / (0.011 * v(VREFO)) + 0.5)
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

* Later points start by Newton from the last solution, and by the transient
* start only if that fails. A loop that oscillates has no settled end to a
* transient start, but its DC point is the same as a stable loop's and Newton
* finds it from the trimmed one. Gmin and source stepping are left out, since
* at slow_cold with best-case passives they ended on the reference's
* zero-current state.
optran 1 0 0 20n 15u 2u

* ----------------------------------------------------------------------------
* Loop at vdd and at 1.10 V
* ----------------------------------------------------------------------------
* The feed of each load is placed from the blocks' current, read at 10 and
* 100 uA and interpolated, so that the AC runs need no feed search of their
* own. The loop stops at the first failed check, and once the least margin is
* below the specification's 45 degrees, since later points could only lower it.
foreach target $vdd_value 1.10
  if $pm_least < 45
    break
  end
  if $target = $vdd_value
    set supply = nominal
  else
    set supply = low
    let source = $target + 2000 * ($blocks_current + 10e-6)
    set source_text = "$&source"
    alter Vsup dc = $source_text
    alter Rload = 100k
    op
    let blocks = -i(Vsup) - v(VREG) / 100k
    set blocks_current = "$&blocks"
  end

  * the blocks' current at 100 uA, from an operating point whose VRECT must
  * already be within 10 mV of the point; near the clamp the limiter's slope
  * of some 30 Ohm makes a placed feed miss, so a secant on VRECT finishes it
  let source = $target + 2000 * ($blocks_current + 100e-6)
  set source_text = "$&source"
  alter Vsup dc = $source_text
  alter Rload = 10k
  op
  * each op opens a new plot, so the secant keeps its values in variables
  let v0 = v(VRECT)
  set v0_text = "$&v0"
  if abs($v0_text - $target) > 0.002
    set s0_text = "$source_text"
    let s1 = $s0_text + 2 * ($target - $v0_text)
    set s1_text = "$&s1"
    repeat 6
      if abs($v0_text - $target) < 0.002
        break
      end
      alter Vsup dc = $s1_text
      op
      let v1 = v(VRECT)
      set v1_text = "$&v1"
      let s2 = $s1_text + ($target - $v1_text) * ($s1_text - $s0_text) / ($v1_text - $v0_text)
      set s0_text = "$s1_text"
      set v0_text = "$v1_text"
      set s1_text = "$&s2"
    end
    set source_text = "$s0_text"
    alter Vsup dc = $source_text
    op
  end
  let vreg_now = v(VREG)
  let vrect_error = abs(v(VRECT) - $target)
  let tail_now = min(v(xdut.tail_ref), v(xdut.tail_fb))
  set tail_value = "$&tail_now"
  echo "vreg_{$supply}_100u_v = $&vreg_now"
  echo "vrect_{$supply}_100u_v = $&v(VRECT)"
  if (abs(vreg_now - 1.0) > 0.03) or (vrect_error > 0.01) or (v(READY) lt 0.5 * $target)
    set off_point = "$supply"
    set off_flag = 1
    let count = $faults + 1
    set faults = "$&count"
  end
  let blocks = -i(Vsup) - v(VREG) / 10k
  set blocks_full = "$&blocks"

  * The loads run from 100 uA down, so that the first AC run is at the load
  * of the point just found. The plots before each AC run are dropped, so that
  * a point whose AC operating point fails reads no vectors of an earlier point
  * and counts as a failed check.
  foreach load 100 30 10
    if $faults > 0
      break
    end
    if $pm_least < 45
      break
    end
    let rl_value = 1 / ($load * 1e-6)
    set rl_text = "$&rl_value"
    let blocks = $blocks_current + ($blocks_full - $blocks_current) * ($load - 10) / 90
    let source = $target + 2000 * (blocks + 1.0 / rl_value)
    set source_text = "$&source"
    alter Rload = $rl_text
    alter Vsup dc = $source_text
    destroy all

    * return ratio; its phase is anchored where |T| is 40 dB, because at
    * very low frequency the finite rejection of the pair, not the loop,
    * sets T. A loop whose gain never reaches 40 dB is anchored at 0.1 Hz.
    ac dec 20 0.1 1G
    let t = v(xdut.fb) / (v(VREFI) - v(xdut.fb))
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
      echo "dc_gain_{$supply}_{$load}u_db = $&dc_gain"
      if $target = $vdd_value
        if dc_gain < $dc_least
          set dc_least = "$&dc_gain"
        end
      else
        if dc_gain < $dc_low_least
          set dc_low_least = "$&dc_gain"
        end
      end
    else
      let count = $faults + 1
      set faults = "$&count"
    end

    if fc > 0 & f40 < 0
      let f40 = 0.1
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
      * return ratio at vdd and 100 uA kept for the datasheet's plot
      if $target = $vdd_value
        if $load = 100
          set wr_singlescale
          set wr_vecnames
          wrdata loop_gain.txt tmag tfix
        end
      end
      * a crossover phase above zero has turned past -360 degrees, so the
      * loop is unstable and its margin is printed below zero
      if phase_c > 0
        let phase_c = phase_c - 360
      end
      let pm = 180 + phase_c
      if unwrap40 < 1e8 & wrap40 < 1e8 & phase_c < 1e8
        echo "crossover_{$supply}_{$load}u_hz = $&fc"
        echo "pm_{$supply}_{$load}u_deg = $&pm"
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
        echo "gm_{$supply}_{$load}u_db = $&gmargin"
        if gmargin < $gm_least
          set gm_least = "$&gmargin"
        end
      end
    end
  end

end

* ----------------------------------------------------------------------------
* VREG at VRECT = 1.00 V and 100 uA
* ----------------------------------------------------------------------------
* This point is left out after a margin below 45 degrees, as the loop's later
* points are.
set low_ok = 0
if $pm_least >= 45
  alter Rload = 10k
  let source = 1.00 + 2000 * ($blocks_full + 100e-6)
  set source_text = "$&source"
  repeat 2
    if $low_ok = 0
      alter Vsup dc = $source_text
      op
      let vrect_error = abs(v(VRECT) - 1.00)
      let source = 1.00 + 2000 * (-i(Vsup))
      set source_text = "$&source"
      if (vrect_error <= 0.005) and (v(READY) ge 0.5)
        set low_ok = 1
        let vreg_low = v(VREG)
        set vreg_low_value = "$&vreg_low"
      end
    end
  end
  if $low_ok = 0
    echo "error: VRECT = 1.00 V was not reached with READY high"
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
echo "tail_vds_v = $tail_value"
if $low_ok = 1
  echo "vreg_low_supply_v = $vreg_low_value"
end
if $pm_least < 45
  * A least margin below the specification's 45 degrees can only fall with the
  * points left out after it, so it is printed alone.
  echo "phase_margin_deg = $pm_least"
  echo "regulator_loop: a margin below 45 degrees, the points after it left out; $faults other check(s) failed"
else
  if $faults = 0
    echo "dc_gain_db = $dc_least"
    echo "dc_gain_low_supply_db = $dc_low_least"
    echo "phase_margin_deg = $pm_least"
    if $gm_least < 1e8
      echo "gain_margin_db = $gm_least"
    end
  else
    * any failed check voids the run
    if $off_flag = 0
      echo "regulator_loop: $faults check(s) failed, no phase margin reported"
    else
      echo "error: VREG, VRECT or READY off at the $off_point supply and 100 uA"
    end
  end
end
.endc

.end
