dabsarcal DAC gain bench
* Switch the 16 elements of the first unary group on both sides at once and
* take alpha from the differential top-plate step, which is alpha * VREF / 2.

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

* input at mid-scale through its source resistance
vinp_source inp_s 0 {vcm}
rinp inp_s inp 100
vinn_source inn_s 0 {vcm}
rinn inn_s inn 100

* controls with 100 ps edges
vsample sample 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
vclock comp_clk 0 0
vzero zero 0 0
vstep step 0 pwl(0 0 100n 0 100.1n {vdd})

xana inp inn vref vcm vdd 0 sample comp_clk q
+ zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero step step step step step
+ step step step step step step step step step step
+ step zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero
+ step step step step step step step step step step
+ step step step step step step zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero zero zero zero
+ sar_analog
cq q 0 2f

.tran 20p 180n
.meas tran before find v(xana.top_p,xana.top_n) at=95n
.meas tran after find v(xana.top_p,xana.top_n) at=170n
.meas tran alpha param='(before-after)/(vref/2)'
.meas tran alpha_ratio param='alpha/(fs/vref)'
.end
