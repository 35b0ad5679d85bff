* core.sp    Rectifier core efficiency at 700 mV and 100 uA

* ----------------------------------------------------------------------------
* Antenna fixture
* ----------------------------------------------------------------------------
* The corner's vdd is not used: the carrier amplitude and the load set VRECT.
Vamplitude amplitude 0 DC 0.105
Bsourcep sourcep middle V=v(amplitude)/2*sin(2*3.141592653589793*915e6*time)
Bsourcen middle sourcen V=v(amplitude)/2*sin(2*3.141592653589793*915e6*time)
Rmiddle middle 0 100meg

* 1.72 Ohm source, 6.0 nH with 1.72 Ohm loss, split about the midpoint
Rsourcep sourcep antennap 0.86
Lantennap antennap lossp 3n
Rlossp lossp RFP 0.86
Rsourcen sourcen antennan 0.86
Lantennan antennan lossn 3n
Rlossn lossn RFN 0.86

Xtuning RFP RFN fathar_tuning

* ----------------------------------------------------------------------------
* Core and load
* ----------------------------------------------------------------------------
Vmeterp RFP RFPcore DC 0
Vmetern RFN RFNcore DC 0
Xcore RFPcore RFNcore VRECT 0 fathar_rectifier
Iload VRECT 0 DC 100u

* VRECT held during the search, opened for the final run
Vhold hold 0 DC 1.04
Rhold hold VRECT 20

.save v(RFP) v(RFN) v(VRECT) i(Vmeterp) i(Vhold)

.control
let period = 1.0929e-9
let target = 0.7
let vhold = 1.04
let source = 0.105
let rout = 300
let surplus_last = 0
let vhold_last = 0
let settled = 0
let tnext = 3000 * period

* ----------------------------------------------------------------------------
* Settled point
* ----------------------------------------------------------------------------
* VRECT is held through 20 Ohm. After 3000 cycles for the bias nodes, whose
* feeds of up to 500 kOhm behind the gate capacitors settle over thousands of
* cycles, each trial of 40 cycles reads the surplus current over its last 30
* and the pin amplitude, and the source scales to the pin amplitude. Only a
* trial with the pins within 1% moves VRECT, because the surplus follows the
* amplitude more steeply than VRECT. VRECT then moves by 0.7 of the surplus
* times the output resistance, taken from the secant between such trials and
* kept within 0.1 to 10 kOhm, since slow bias nodes make single readings noisy.
delete all
stop when time > $&tnext
tran 10p 1 0 20p
let trial = 0
let moves = 0
let calm = 0
while trial < 24
  let tstart = tnext + 10 * period
  let tnext = tnext + 40 * period
  delete all
  stop when time > $&tnext
  resume
  let surplus = -1
  let pins = -1
  meas tran surplus avg i(Vhold) from=$&tstart to=$&tnext
  let vpins = v(RFP) - v(RFN)
  meas tran pins pp vpins from=$&tstart to=$&tnext
  if pins < 0
    echo "core: no pin reading in trial $&trial"
    quit 1
  end
  let pins = pins / 2
  echo "core: trial $&trial VRECT $&vhold V surplus $&surplus A pins $&pins V source $&source V"
  if abs(pins / target - 1) < 0.01
    if moves > 0
      let slope = (surplus - surplus_last) / (vhold - vhold_last)
      if slope < 0
        let rout = -1 / slope
      end
      if rout > 10000
        let rout = 10000
      end
      if rout < 100
        let rout = 100
      end
    end
    * a calm reading is taken again in place before it counts, because the
    * bias nodes lag a move of VRECT and one reading can pass by chance
    if abs(surplus) * rout < 1e-3
      let calm = calm + 1
      if calm > 1
        let settled = 1
        break
      end
      let source = source * target / pins
      alter vamplitude dc = $&source
      let trial = trial + 1
      continue
    end
    let calm = 0
    let surplus_last = surplus
    let vhold_last = vhold
    let step = 0.7 * surplus * rout
    if step > 0.08
      let step = 0.08
    end
    if step < -0.08
      let step = -0.08
    end
    let vhold = vhold + step
    alter vhold dc = $&vhold
    let moves = moves + 1
  end
  let source = source * target / pins
  alter vamplitude dc = $&source
  let trial = trial + 1
end

* ----------------------------------------------------------------------------
* Carrier run from the settled storage voltage
* ----------------------------------------------------------------------------
* 200 cycles with the hold opened, figures over the last 50 and the 50 before
alter rhold 1e12
let topen = tnext + 100 * period
let tmiddle = tnext + 150 * period
let tnext = tnext + 200 * period
delete all
stop when time > $&tnext
resume

let vrect_first = -1
let vrect_last = -1
let pins = -1
meas tran vrect_first avg v(VRECT) from=$&topen to=$&tmiddle
meas tran vrect_last avg v(VRECT) from=$&tmiddle to=$&tnext
let vpins = v(RFP) - v(RFN)
meas tran pins pp vpins from=$&tmiddle to=$&tnext
let power = (v(RFP) - v(RFN)) * i(Vmeterp)
let pin_power = 0
meas tran pin_power avg power from=$&tmiddle to=$&tnext

if (vrect_last > 0) and (vrect_first > 0) and (pin_power > 0) and (pins > 0)
  let efficiency_pct = 100 * vrect_last * 100e-6 / pin_power
  let vrect_change_mv = 1000 * (vrect_last - vrect_first)
  let vrect_v = vrect_last
  let pins_mv = 500 * pins
  let input_uw = 1e6 * pin_power
  let vrect_drift_mv = abs(vrect_change_mv)
  echo "vrect_change_mv = $&vrect_change_mv"
  echo "vrect_drift_mv = $&vrect_drift_mv"
  echo "vrect_v = $&vrect_v"
  echo "pins_mv = $&pins_mv"
  echo "input_uw = $&input_uw"
  echo "search_settled = $&settled"
else
  echo "core: the carrier run gave no reading"
  quit 1
end

* The efficiency counts only at a settled point: VRECT within 1 mV over the
* last two windows (about 4.6 uA into C_S) and the pins within 1% of 700 mV.
if (abs(vrect_change_mv) <= 1) and (abs(pins_mv / 700 - 1) <= 0.01)
  echo "efficiency_pct = $&efficiency_pct"
else
  echo "core: no settled point, efficiency $&efficiency_pct % at VRECT $&vrect_v V is not printed as a figure"
end
.endc

.end
