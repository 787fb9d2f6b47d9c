* Comparator fixture as the converter loads it

* Each input is sampled through its bootstrapped switch onto a floating top
* plate. The deck adds the array's capacitance under topp and topn, behind
* real drivers.

* supplies and references, 50 ohm and 2 nF each
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefsource refsource 0 {vref}
xrref refsource vref vss rsil w=2u l=14u
xcref vref vss cap_cmim w=1155u l=1155u
vcmsource cmsource 0 {vcm}
xrcm cmsource vcm vss rsil w=2u l=14u
xccm vcm vss cap_cmim w=1155u l=1155u

* input, about 100 ohm a side
vinp sourcep vcm {xin/2}
vinn sourcen vcm {-xin/2}
xrinp sourcep inp vss rsil w=0.5u l=7u
xrinn sourcen inn vss rsil w=0.5u l=7u

* sampling clock: track from 2 to 12 ns, then hold
vsampleraw sampleraw 0 pwl(0 0 2n 0 2.1n {vdd} 12n {vdd} 12.1n 0)
xsamplebuf sample sampleraw vdd vss sg13g2_buf_4
xsampleinv sample_b sample vdd vss sg13g2_inv_4
xwiresample sample vss cparasitic c=20f
xwiresampleb sample_b vss cparasitic c=20f

* switches and top plates
xswp inp topp sample sample_b vdd vss bootstrap_switch
xswn inn topn sample sample_b vdd vss bootstrap_switch
xwirep topp vss cparasitic c=30f
xwiren topn vss cparasitic c=30f

* comparator clock, 32 MHz, high for half a cycle from 14 ns
vclk clkraw 0 pulse(0 {vdd} 14n 100p 100p 15.525n 31.25n)
xclkbuf clk clkraw vdd vss sg13g2_buf_4
xwireclock clk vss cparasitic c=20f
xdut topp topn clk q qb vdd vss comparator
xloadq qload q vdd vss sg13g2_buf_1
xloadqb qbload qb vdd vss sg13g2_inv_1

* The output latch is bistable while the comparator resets, and the top
* plates have no DC path while the switches are open, so the operating point
* is given both. The plates start at the input, as after the converter's
* 110 ns of tracking, because the 10 ns track here leaves part of the input
* unsampled at slow corners.
.ic v(q)={qstart*vdd} v(qb)={(1-qstart)*vdd} v(topp)={vcm+xin/2} v(topn)={vcm-xin/2}
