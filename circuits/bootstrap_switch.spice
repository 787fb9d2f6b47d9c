* Bootstrapped input switch

.subckt bootstrap_switch in out sample sample_b vdd vss

* Main switch
xmain out gate in bottom sg13_lv_nmos w=3u l=0.13u ng=2

* Isolated body
xiso bottom vdd vss isolbox w=4u l=4u

* Bootstrap capacitor
xboot top bottom cap_cmim w=10u l=10u

* Recharge during hold
xcharge top gate vdd top sg13_lv_pmos w=2u l=0.13u
xbottom bottom release vss vss sg13_lv_nmos w=2u l=0.13u

* Boost during track
xinput bottom gate in bottom sg13_lv_nmos w=0.3u l=1u
xboost gate control top top sg13_lv_pmos w=0.5u l=0.13u
xcontrolon control gate bottom bottom sg13_lv_nmos w=0.3u l=0.13u
xcontrolstart control sample bottom vss sg13_lv_nmos w=0.5u l=0.13u
xcontroloff control sample vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xcontrolhold control vss cap_cmim w=2u l=2u

* Gate discharge
xdischarge gate vdd guard vss sg13_lv_nmos w=0.5u l=0.13u
xguard guard sample_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* Release of the bottom plate
xsense gate vdd sense vss sg13_lv_nmos w=0.3u l=0.13u
xreleaseup release sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xreleasedown release sense vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends bootstrap_switch
