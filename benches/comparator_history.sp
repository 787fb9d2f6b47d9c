Comparator trip point after each decision history

.param xin=0.48 hfirst=0 lfirst=0 qstart=0
.include comparator_fixture.spice

* Array halves
* Half of each array moves behind real drivers 1.6 ns after the first
* decision, as the first unary group does, and the other half stays at VCM.
* One driver with k = 128 stands for the 16 element drivers of a half.
xcgp topp groupp cap_cmim w=19.23u l=19.23u
xcgn topn groupn cap_cmim w=19.23u l=19.23u
vhip hip 0 pwl(0 0 31.2n 0 31.3n {lfirst*vdd})
vlop lop 0 pwl(0 0 31.2n 0 31.3n {hfirst*vdd})
vhin hin 0 pwl(0 0 31.2n 0 31.3n {hfirst*vdd})
vlon lon 0 pwl(0 0 31.2n 0 31.3n {lfirst*vdd})
xdgp groupp hip lop vref vcm vdd vss dac_driver k=128
xdgn groupn hin lon vref vcm vdd vss dac_driver k=128
xcrp topp restp cap_cmim w=19.23u l=19.23u
xcrn topn restn cap_cmim w=19.23u l=19.23u
xdrp restp vss vss vref vcm vdd vss dac_driver k=128
xdrn restn vss vss vref vcm vdd vss dac_driver k=128

.control
save v(q) v(topp) v(topn) v(vdd)

* Search each history
* After a high first decision the p half goes to ground and the n half to
* VREF, so the second decision sees the input less about 0.48 V, and the
* other way round after a low one. A first trial measures the residue
* that the move leaves and centres the search on it. Each trial then reads
* the second decision and the top-plate difference just before its clock,
* and eight halvings of +-2 mV leave 16 uV.
let trips = vector(2)
let found = 0
let history = 0
while history < 2
  if history = 0
    alterparam hfirst = 1
    alterparam lfirst = 0
    let centre = 0.4836
  else
    alterparam hfirst = 0
    alterparam lfirst = 1
    let centre = -0.4836
  end
  alterparam xin = $&centre
  reset
  tran 0.1n 52.5n
  let difference = v(topp) - v(topn)
  meas tran sampled find difference at=13.9n
  meas tran residue find difference at=45.1n
  let centre = centre - residue * centre / sampled
  destroy all
  let low = centre - 2e-3
  let high = centre + 2e-3
  let below = 0
  let above = 0
  let highs = 0
  let lows = 0
  let step = 0
  while step < 8
    let middle = (low + high) / 2
    alterparam xin = $&middle
    reset
    tran 0.1n 52.5n
    let difference = v(topp) - v(topn)
    meas tran residue find difference at=45.1n
    meas tran second find v(q) at=52n
    let half = v(vdd)[0] / 2
    if second > half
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
  echo history $&history between $&below and $&above
  if highs * lows > 0
    let found = found + 1
  end
  let trips[history] = (above + below) / 2 * 1e3
  let history = history + 1
end

let trip_high = trips[0]
let trip_low = trips[1]
let spread = abs(trip_high - trip_low)
echo trip_after_high_mv = $&trip_high
echo trip_after_low_mv = $&trip_low

* Print the spread only when both trip points lie inside their windows
if found = 2
  echo history_spread_mv = $&spread
else
  echo trip point outside the search window
end
.endc

.end
