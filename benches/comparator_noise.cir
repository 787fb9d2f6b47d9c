* Comparator noise testbench

* Method
* ngspice devices make no noise in transient, so this is an estimate from
* .noise. A transient run of xdut measures the integration time t_int, from
* the clock edge until the first latch output has fallen to 80% of vdd, and
* the first stage output voltage halfway through it. A second copy, xhold,
* has its clock held high and both first stage outputs held at that voltage
* by DC sources behind 1 H inductors, which stand for that instant. Its
* input-referred noise is integrated from 1 kHz to 1/(2*t_int).
* .noise needs the sparse solver, because KLU returns wrong noise.
.option sparse
.param clocklow=0 vhold=0.3

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm cm 0 {vcm}

* Differential input, shared by both copies
vdiff diff 0 dc 0 ac 1
edrivep drivep cm diff 0 0.5
edriven driven cm diff 0 -0.5

* Clocked copy
vclk clkraw 0 pulse({clocklow} {vdd} 2n 100p 100p 7.9n 16n)
xclkbuf clk clkraw vdd vss sg13g2_buf_2
xrsp drivep inp vss rppd w=0.5u l=1u
xrsn driven inn vss rppd w=0.5u l=1u
xctp inp drivep cap_cmim w=28.28u l=28.28u
xctn inn driven cap_cmim w=28.28u l=28.28u
xdut inp inn clk q qb vdd vss comparator
xloadq qload q vdd vss sg13g2_inv_1
xloadqb qbload qb vdd vss sg13g2_inv_1

* Held copy
xholdbuf holdclk vdd vdd vss sg13g2_buf_2
xholdrsp drivep holdinp vss rppd w=0.5u l=1u
xholdrsn driven holdinn vss rppd w=0.5u l=1u
xholdctp holdinp drivep cap_cmim w=28.28u l=28.28u
xholdctn holdinn driven cap_cmim w=28.28u l=28.28u
xhold holdinp holdinn holdclk holdq holdqb vdd vss comparator
xholdloadq holdqload holdq vdd vss sg13g2_inv_1
xholdloadqb holdqbload holdqb vdd vss sg13g2_inv_1
vholdp holdp 0 {vhold}
vholdn holdn 0 {vhold}
lholdp holdp xhold.dip 1
lholdn holdn xhold.din 1

.ic v(q)=0 v(qb)=1

.control
save v(clk) v(vdd) v(xdut.dip) v(xdut.din) v(xdut.lp) v(xdut.ln)

* Measure the integration
tran 5p 10n
let half = v(vdd)[0] / 2
let knee = v(vdd)[0] * 0.8
meas tran clock_edge_s when v(clk)=$&half rise=1
* The lower of the two latch outputs, so that the losing side need not reach
* the knee, which it does not once the layout breaks the exact symmetry
let latch_low = (v(xdut.lp) + v(xdut.ln) - abs(v(xdut.lp) - v(xdut.ln))) / 2
meas tran latch_s when latch_low=$&knee fall=1
let tint = latch_s - clock_edge_s
let middle = clock_edge_s + tint / 2
let outputs = (v(xdut.dip) + v(xdut.din)) / 2
meas tran vmiddle find outputs at=$&middle
let hold = vmiddle
let fhigh = 1 / (2 * tint)
let tint_ns = tint * 1e9
echo t_int_ns = $&tint_ns
echo vhold_v = $&hold

* Noise of the held copy
alterparam vhold = $&hold
reset
noise v(xhold.dip, xhold.din) vdiff dec 20 1e3 $&fhigh
setplot noise2
let noise = inoise_total * 1e3
echo noise_mv = $&noise
.endc

