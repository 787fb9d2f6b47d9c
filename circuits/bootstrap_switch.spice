* Bootstrapped input switch

.subckt bootstrap_switch in out sample sample_b vdd vss

* Main switch
* The drain is the inner finger, so the top plate sees the smaller junction.
* 3 um gives about 330 ohm at 0.95 V drive, ss_cold (ron tables, ss_cold, source 0)
xmain out gate in well sg13_lv_nmos w=3u l=0.13u ng=2

* Isolated body
* The main switch and the devices whose gate rides on the boosted node sit in
* an isolated p-well. The well follows the input while tracking and is held at
* vss during hold, so that no gate to body voltage exceeds VDD and the main
* switch has no body effect while it tracks.
xiso well vdd vss isolbox w=8u l=8u
xwellin well gate in well sg13_lv_nmos w=2u l=0.13u
* The well pull-down sits in the substrate, not in the well that it pulls
* down: its source at vss inside a well that follows the input would be a
* forward-biased junction while tracking.
xwelloff well sample_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* Bootstrap capacitor
* 150 fF against about 15 fF on the boosted node keeps 90% of VDD as drive
xboot top bottom cap_cmim w=10u l=10u

* Recharge during hold
xcharge top gate vdd top sg13_lv_pmos w=1u l=0.13u
xbottom bottom sample_b vss vss sg13_lv_nmos w=1u l=0.13u

* Boost during track
* The input device is weak on purpose. The gate first rises to VDD, and the
* second step to in + VDD waits until the top plate and the well have followed
* the input, so that the old top plate never sees the boosted gate.
xinput bottom gate in well sg13_lv_nmos w=1u l=0.13u
xboost gate control top top sg13_lv_pmos w=0.5u l=0.13u
xcontrolon control gate bottom well sg13_lv_nmos w=0.3u l=0.13u
xcontrolstart control sample bottom vss sg13_lv_nmos w=0.5u l=0.13u
xcontroloff control sample vdd vdd sg13_lv_pmos w=2u l=0.13u

* Gate discharge
* The upper device, gated by vdd, keeps the boosted gate voltage off the lower one.
xdischarge gate vdd guard vss sg13_lv_nmos w=1u l=0.13u
xguard guard sample_b vss vss sg13_lv_nmos w=1u l=0.13u

.ends bootstrap_switch
