* Three-level bottom plate driver

.subckt dac_driver out hi lo vref vcm vdd vss params: k=8

* Reference gate, pg
* The pull-down waits for ngb and ends on tn rather than vss, so pg never
* falls below tn. The reference device needs pg under about 0.55 V (0.7 V at
* ff_hot) and the common mode NMOS needs tn over 0.9 V. The tp inverter is
* sized 4:1 to switch high, so any tn low enough to open the reference device
* already holds the common mode PMOS off.
xpgp pg hi vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpgn1 pg hi pgs vss sg13_lv_nmos w=0.6u l=0.13u
xpgn2 pgs ngb tn vss sg13_lv_nmos w=0.6u l=0.13u

* Ground request, lob = nand(lo, pg)
* No pull-up from pg: lo = 1 with pg low only happens on the way out of the
* reference state, and lob then only has to hold high until pg rises.
xlobp lob lo vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xlobn1 lob lo lobs vss sg13_lv_nmos w=0.6u l=0.13u
xlobn2 lobs pg vss vss sg13_lv_nmos w=0.3u l=0.13u

* Ground gate, ng
* The pull-up is fed from tp, so ng can rise no higher than the common mode
* PMOS gate, which keeps that PMOS off until ng is past the ground threshold.
xngp ng lob tp vdd sg13_lv_pmos w=0.6u l=0.13u
xngn ng lob vss vss sg13_lv_nmos w=0.6u l=0.13u
xngbp ngb ng vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xngbn ngb ng vss vss sg13_lv_nmos w=0.3u l=0.13u

* Common mode gates, tn and tp
* tn is fed from pg, so it rises only behind the reference gate. Keep hi in
* that stack: without it pg would discharge into tn before tp is high.
xtnn1 tn hi vss vss sg13_lv_nmos w=0.6u l=0.13u
xtnn2 tn lo vss vss sg13_lv_nmos w=0.6u l=0.13u
xtnp1 tn ng tns1 vdd sg13_lv_pmos w=1.0u l=0.13u
xtnp2 tns1 lo tns2 vdd sg13_lv_pmos w=1.0u l=0.13u
xtnp3 tns2 hi pg vdd sg13_lv_pmos w=1.0u l=0.13u
xtpp tp tn vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xtpn tp tn vss vss sg13_lv_nmos w=0.3u l=0.13u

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
