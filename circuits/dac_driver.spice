* Three-level bottom plate driver

.subckt dac_driver out hi lo vref vcm vdd vss params: k=8

* Input inverters
xhiinvp hib hi vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xhiinvn hib hi vss vss sg13_lv_nmos w=0.3u l=0.13u
xloinvp lob lo vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xloinvn lob lo vss vss sg13_lv_nmos w=0.3u l=0.13u

* Reference gate, pg = nand(hi, ngb, tnb)
* The reference device waits until the ground device and the NMOS half of the
* transmission gate, the later of its two halves, are off.
xpgp1 pg hi vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpgp2 pg ngb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpgp3 pg tnb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpgn1 pg hi pgs1 vss sg13_lv_nmos w=0.9u l=0.13u
xpgn2 pgs1 ngb pgs2 vss sg13_lv_nmos w=0.9u l=0.13u
xpgn3 pgs2 tnb vss vss sg13_lv_nmos w=0.9u l=0.13u

* Ground gate, ng = nor(lob, pgb, tn)
xngp1 ngs1 lob vdd vdd sg13_lv_pmos w=1.8u l=0.13u
xngp2 ngs2 pgb ngs1 vdd sg13_lv_pmos w=1.8u l=0.13u
xngp3 ng tn ngs2 vdd sg13_lv_pmos w=1.8u l=0.13u
xngn1 ng lob vss vss sg13_lv_nmos w=0.3u l=0.13u
xngn2 ng pgb vss vss sg13_lv_nmos w=0.3u l=0.13u
xngn3 ng tn vss vss sg13_lv_nmos w=0.3u l=0.13u

* Common mode gate, tp = nand(hib, lob, pg, ngb), tn = not tp
xtpp1 tp hib vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtpp2 tp lob vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtpp3 tp pg vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtpp4 tp ngb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtpn1 tp hib tps1 vss sg13_lv_nmos w=1.2u l=0.13u
xtpn2 tps1 lob tps2 vss sg13_lv_nmos w=1.2u l=0.13u
xtpn3 tps2 pg tps3 vss sg13_lv_nmos w=1.2u l=0.13u
xtpn4 tps3 ngb vss vss sg13_lv_nmos w=1.2u l=0.13u
xtninvp tn tp vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xtninvn tn tp vss vss sg13_lv_nmos w=0.6u l=0.13u

* Feedback inverters
xpgbp pgb pg vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpgbn pgb pg vss vss sg13_lv_nmos w=0.3u l=0.13u
xngbp ngb ng vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xngbn ngb ng vss vss sg13_lv_nmos w=0.3u l=0.13u
xtnbp tnb tn vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xtnbn tnb tn vss vss sg13_lv_nmos w=0.3u l=0.13u

* Output switches, widths scale with k
* Reference: 3.0 kohm um at 1.0 V drive, ss_cold, so about 1.9 kohm at k = 8
* Ground: 0.78 kohm um at 1.05 V drive, ss_cold, so about 0.65 kohm at k = 8
* Common mode: the NMOS has 0.55 V of drive at ss_cold (68 kohm um) and the
* PMOS is barely on, so the gate is 0.5 um a unit on each side, about 13 kohm
* at k = 8 and a time constant near 0.6 ns on the 45 fF element.
xref out pg vref vdd sg13_lv_pmos w={0.2u*k} l=0.13u
xgnd out ng vss vss sg13_lv_nmos w={0.15u*k} l=0.13u
xcmn out tn vcm vss sg13_lv_nmos w={0.5u*k} l=0.13u
xcmp out tp vcm vdd sg13_lv_pmos w={0.5u*k} l=0.13u

.ends dac_driver
