* DAC gain testbench

.include design_constants.spice
.include ../circuits/sar_analog.spice

* supplies
vdd vdd 0 {vdd}
vref_source vref_s 0 {vref}
rref vref_s vref 50
cref vref 0 2n
vcm_source vcm_s 0 {vcm}
rcm vcm_s vcm 50
ccm vcm 0 2n

* input at mid-scale, then near full scale, through its source resistance
.param full={ramp7}
vinp_source inp_s 0 pwl(0 {vcm} 125n {vcm} 126n {vcm+full/2})
rinp inp_s inp 100
vinn_source inn_s 0 pwl(0 {vcm} 125n {vcm} 126n {vcm-full/2})
rinn inn_s inn 100

* controls with 100 ps edges
* Hold first so that the bootstrap capacitors charge, and track mid-scale.
* While it is held, move the fraction elements and then the 4C elements of
* both sides in opposite directions, then step the first unary group and
* move every element back, and track the full-scale input.
vsample sample 0 pwl(0 0 20n 0 20.1n {vdd} 60n {vdd} 60.1n 0 120n 0 120.1n {vdd} 190n {vdd} 190.1n 0)
vclock comp_clk 0 0
vzero zero 0 0
vfraction fraction 0 pwl(0 0 64n 0 64.1n {vdd} 115n {vdd} 115.1n 0)
vfour four 0 pwl(0 0 71n 0 71.1n {vdd} 115n {vdd} 115.1n 0)
vstep step 0 pwl(0 0 80n 0 80.1n {vdd} 115n {vdd} 115.1n 0)

* initial state
* The operating point does not converge with the switches open, so the run
* starts from zero with the references charged.
.ic v(vref)={vref} v(vcm)={vcm} v(q)=0

* analog top
* Side p drives its first unary group to ground and side n to VREF. The
* fraction and 4C elements go to VREF on side p and to ground on side n.
xana inp inn vref vcm vdd 0 sample comp_clk q
+ zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero four zero zero zero fraction
+ step step step step step step step step step step step step
+ step step step step zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero
+ step step step step step step step step step step step step
+ step step step step zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero four zero zero zero fraction
+ sar_analog
cq q 0 2f

* Measure alpha and the sampling gain
* alpha comes from the differential top-plate step of the first unary group,
* which is alpha * VREF / 2. The sampling gain is the held differential
* voltage of the full-scale input against the applied one.
.tran 0.2n 240n uic
.meas tran before find par('v(xana.top_p)-v(xana.top_n)') at=78n
.meas tran after find par('v(xana.top_p)-v(xana.top_n)') at=113n
.meas tran alpha param='(before-after)/(vref/2)'
.meas tran alpha_ratio param='alpha/alpha_tt'
.meas tran applied find par('v(inp)-v(inn)') at=189n
.meas tran held find par('v(xana.top_p)-v(xana.top_n)') at=230n
.meas tran sampling_gain param='held/applied'
.meas tran full_scale param='alpha*vref/sampling_gain'
.meas tran full_scale_ratio param='full_scale/fs'

* Measure the fraction element
* Its weight in units is four times its step over the 4C element's step.
.meas tran held_start find par('v(xana.top_p)-v(xana.top_n)') at=63.5n
.meas tran fraction_moved find par('v(xana.top_p)-v(xana.top_n)') at=70.5n
.meas tran fraction_step param='fraction_moved-held_start'
.meas tran four_step param='before-fraction_moved'
.meas tran fraction_units param='4*fraction_step/four_step'
