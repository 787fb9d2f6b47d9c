* Comparator energy a decision

.param overdrive=1m qstart=0

* supplies
* The comparator has a supply of its own, so that its charge is read apart
* from the clock buffer's and the loads'.
vvdd vdd 0 {vdd}
vvss vss 0 0
vcomparator vddcomparator 0 {vdd}
vcmsource vcm 0 {vcm}

* inputs, 1 mV of alternating sign
* The difference changes sign in the middle of each reset, so the decisions
* alternate and the output latch flips every cycle.
vdifference difference 0 pulse({-overdrive} {overdrive} 6.25n 100p 100p 31.15n 62.5n)
binp sourcep 0 v=v(vcm) + v(difference)/2
binn sourcen 0 v=v(vcm) - v(difference)/2
xrinp sourcep topp vss rsil w=0.5u l=7u
xrinn sourcen topn vss rsil w=0.5u l=7u

* top plates, each with one side's array at VCM
xarrayp topp vcm cap_cmim w=1.7u l=1.7u m=256
xarrayn topn vcm cap_cmim w=1.7u l=1.7u m=256
xwirep topp vss cparasitic c=30f
xwiren topn vss cparasitic c=30f

* comparator clock, 32 MHz, high for half a cycle from 14 ns
vclk clkraw 0 pulse(0 {vdd} 14n 100p 100p 15.525n 31.25n)
xclkbuf clk clkraw vdd vss sg13g2_buf_4
xwireclock clk vss cparasitic c=20f

* comparator and its loads
xdut topp topn clk q qb vddcomparator vss comparator
xloadq qload q vdd vss sg13g2_buf_1
xloadqb qbload qb vdd vss sg13g2_inv_1

* The output latch is bistable while the comparator resets.
.ic v(q)={qstart*vdd} v(qb)={(1-qstart)*vdd}

.control
save v(q) v(vdd) i(vcomparator)
tran 0.1n 2045n

* Check every decision
* Decision k is read 5.5 ns after its clock and must follow the sign of
* its input, high for even k.
let half = v(vdd)[0] / 2
let decisions = 65
let misses = 0
let cycle = 0
while cycle lt decisions
  let when = 19.5e-9 + cycle * 31.25e-9
  meas tran decision find v(q) at=$&when
  let high = decision gt half
  let expected = 1 - cycle % 2
  if high ne expected
    let misses = misses + 1
  end
  let cycle = cycle + 1
end

* Integrate the supply over 64 whole cycles
* The first cycle is left out, because it starts from the initial condition.
meas tran charge integ i(vcomparator) from=44.25n to=2044.25n
let energy = -charge * v(vdd)[0] / 64 * 1e15
echo decisions_missed = $&misses
if misses eq 0
  echo energy_fj = $&energy
else
  echo decisions went against their inputs, so no energy is given
end
.endc
