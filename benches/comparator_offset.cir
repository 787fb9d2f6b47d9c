* Comparator offset testbench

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
save v(q) v(topp) v(topn) v(vdd)

* Search the trip point
* Each trial samples one input, reads the first decision at the end of its
* evaluation and the top-plate difference just before its clock. Seven
* halvings of +-20 mV leave 0.31 mV, a tenth of the offset's sigma.
let low = -20e-3
let high = 20e-3
let below = 0
let above = 0
let highs = 0
let lows = 0
let step = 0
while step < 7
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

* Print only a trip point found inside the window, so that a run outside it
* gives no figure and fails.
let offset = (above + below) / 2 * 1e3
if highs * lows > 0
  echo offset_mv = $&offset
else
  echo trip point outside the search window
end
.endc

