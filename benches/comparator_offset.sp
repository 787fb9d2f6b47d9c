Comparator input offset

* Trip point search
* Each trial clocks the comparator twice at one differential input and reads
* q at the end of the second evaluation. Twelve halvings of +-20 mV leave
* 10 uV.
.param vdiff=0

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm cm 0 {vcm}

* Clock through a buffer cell, 100 ps edges
vclk clkraw 0 pulse(0 {vdd} 2n 100p 100p 7.9n 16n)
xclkbuf clk clkraw vdd vss sg13g2_buf_2

* Inputs through the source resistance and the top plate load
vdrivep drivep cm {vdiff/2}
vdriven driven cm {-vdiff/2}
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
save v(q) v(qb)
let low = -20e-3
let high = 20e-3
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam vdiff = $&middle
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
let offset = (low + high) / 2 * 1e3
echo offset_mv = $&offset
.endc

.end
