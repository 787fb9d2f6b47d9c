* Comparator decision time testbench

.param xin=0 qstart=0
.include comparator_fixture.spice

* Array at VCM
* Every bottom plate stays at VCM, as for the sign decision of a conversion.
* One driver with k = 256 stands for the 36 element drivers of a side.
xcap_p topp bottomp cap_cmim w=27.2u l=27.2u
xcap_n topn bottomn cap_cmim w=27.2u l=27.2u
xdrive_p bottomp vss vss vref vcm vdd vss dac_driver k=256
xdrive_n bottomn vss vss vref vcm vdd vss dac_driver k=256

.control
save v(q) v(qb) v(clk) v(topp) v(topn) v(vdd)

* Search the trip point
* As in the offset bench, eight halvings of +-20 mV at the sign decision.
let rise = 0
let fall = 0
let low = -20e-3
let high = 20e-3
let below = 0
let above = 0
let highs = 0
let lows = 0
let step = 0
while step < 8
  let middle = (low + high) / 2
  alterparam xin = $&middle
  reset
  tran 0.1n 20n
  let difference = v(topp) - v(topn)
  meas tran residue find difference at=13.9n
  meas tran decision find v(q) at=19.5n
  let half = v(vdd)[0] / 2
  if decision > half
    let high = middle
    let above = residue
    let highs = highs + 1
  else
    let low = middle
    let below = residue
    let lows = lows + 1
  end
  destroy all
  let step = step + 1
end
let trip = (low + high) / 2

* Scale the overdrive to the top plates
* The input step is scaled by the measured ratio of top-plate to input
* difference, so that the plates see 1 mV.
let sampled_share = (above - below) / (high - low)
let overdrive = 1e-3 / sampled_share

* Time each output
* The output latch starts in the other state, so q must rise for 1 mV
* above the trip point and qb for 1 mV below it.
let over = trip + overdrive
alterparam xin = $&over
alterparam qstart = 0
reset
tran 20p 20n
let half = v(vdd)[0] / 2
meas tran rise_s trig v(clk) val=$&half rise=1 targ v(q) val=$&half rise=1
let rise = rise_s
destroy all

let under = trip - overdrive
alterparam xin = $&under
alterparam qstart = 1
reset
tran 20p 20n
let half = v(vdd)[0] / 2
meas tran fall_s trig v(clk) val=$&half rise=1 targ v(qb) val=$&half rise=1
let fall = fall_s

let decision = rise
if fall > rise
  let decision = fall
end
let decision = decision * 1e9
let trip_mv = trip * 1e3
echo trip_mv = $&trip_mv
echo sampled_share = $&sampled_share

* Print only a decision timed about a trip point found inside the window
if highs * lows > 0
  echo decision_ns = $&decision
else
  echo trip point outside the search window
end
.endc

