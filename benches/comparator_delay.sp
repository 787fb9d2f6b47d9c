Comparator decision time

* Stimulus
* The first evaluation runs at vfirst and sets the opposite decision, so that
* q or qb must switch in the second one, which runs at vsecond.
.param vfirst=0 vsecond=0

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm cm 0 {vcm}

* Clock through a buffer cell, 100 ps edges
vclk clkraw 0 pulse(0 {vdd} 2n 100p 100p 7.9n 16n)
xclkbuf clk clkraw vdd vss sg13g2_buf_2

* Inputs through the source resistance and the top plate load
* The step comes 0.5 ns into the first reset, leaving about nine time
* constants of settling before the second evaluation.
vdrivep drivep cm pwl(0 {vfirst/2} 10.5n {vfirst/2} 10.6n {vsecond/2})
vdriven driven cm pwl(0 {-vfirst/2} 10.5n {-vfirst/2} 10.6n {-vsecond/2})
xrsp drivep inp vss rppd w=0.5u l=1u
xrsn driven inn vss rppd w=0.5u l=1u
xctp inp drivep cap_cmim w=28.28u l=28.28u
xctn inn driven cap_cmim w=28.28u l=28.28u

* Comparator and its loads
xdut inp inn clk q qb vdd vss comparator
xloadq qload q vdd vss sg13g2_inv_1
xloadqb qbload qb vdd vss sg13g2_inv_1

* Start state
* The SR latch is bistable while the comparator resets, so the operating
* point could settle halfway. Holding q low for it avoids that.
.ic v(q)=0 v(qb)=1

.control
save v(q) v(qb) v(clk) v(vdd)

* Find the trip point
let rise = 0
let fall = 0
let low = -20e-3
let high = 20e-3
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam vfirst = $&middle
  alterparam vsecond = $&middle
  reset
  tran 20p 31n
  let last = length(time) - 1
  if v(q)[last] > v(qb)[last]
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let trip = (low + high) / 2

* Decide 1 mV above the trip point, after a decision 10 mV below it
let first = trip - 10e-3
let second = trip + 1e-3
alterparam vfirst = $&first
alterparam vsecond = $&second
reset
tran 5p 31n
let half = v(vdd)[0] / 2
meas tran decision_rise_s trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1
let rise = decision_rise_s
destroy all

* Decide 1 mV below the trip point, after a decision 10 mV above it
let first = trip + 10e-3
let second = trip - 1e-3
alterparam vfirst = $&first
alterparam vsecond = $&second
reset
tran 5p 31n
let half = v(vdd)[0] / 2
meas tran decision_fall_s trig v(clk) val=$&half rise=2 targ v(qb) val=$&half rise=1
let fall = decision_fall_s

let decision = rise
if fall > rise
  let decision = fall
end
let decision = decision * 1e9
let trip_mv = trip * 1e3
echo trip_mv = $&trip_mv
echo decision_ns = $&decision
.endc

.end
