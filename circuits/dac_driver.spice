* Three-level bottom plate driver

.subckt dac_driver out hi lo vref vcm vdd vss params: k=8

* Reference gate, pg
* The pull-down waits for tp, so the reference device opens only once the
* common mode PMOS is held off and tn is low.
* Lifts pg within about 0.1 ns of hi falling, and tn behind it
xpgp pg hi vdd vdd sg13_lv_pmos w=1.0u l=0.13u
* Series pair, slow on purpose, the reference turn-on has ns of margin
xpgn1 pg hi pgs vss sg13_lv_nmos w=0.6u l=0.13u
xpgn2 pgs tp vss vss sg13_lv_nmos w=0.6u l=0.13u

* Common mode NMOS gate, tn
* The pull-up is fed from pg, so tn rises only behind the reference gate.
* Weak, because it fights the hi pull-down until pg has fallen
xtnp tn lo pg vdd sg13_lv_pmos w=0.4u l=0.13u
* Holds tn under 0.15 V against xtnp, so tp can rise
xtnhi tn hi vss vss sg13_lv_nmos w=1.0u l=0.13u
* No fight on the lo side, it only discharges tn
xtnlo tn lo vss vss sg13_lv_nmos w=0.6u l=0.13u

* Common mode PMOS gate, tp
* 4:1, so tp rises while tn is still falling
xtpp tp tn vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xtpn tp tn vss vss sg13_lv_nmos w=0.3u l=0.13u

* Ground gate, ng
* Fed from lo through a PMOS on tn, so ng rises only after tn has fallen.
* Brings ng to 90 % within about 0.2 ns of lo rising, the wait for tn included
xngp ng tn lo vdd sg13_lv_pmos w=0.6u l=0.13u
* Must take ng under 0.3 V before tn passes 0.8 V when lo falls
xngn ng tn vss vss sg13_lv_nmos w=0.8u l=0.13u

* Output switches, widths scale with k
* Reference: 3.0 kohm um at 1.0 V drive, ss_cold, so about 0.65 kohm at k = 8,
* the same as ground. Equal paths keep the comparator's common-mode kickback
* common on both top plates, whatever the decided elements hold.
* Ground: 0.78 kohm um at 1.05 V drive, ss_cold, so about 0.65 kohm at k = 8
* Common mode: the NMOS has 0.55 V of drive at ss_cold (68 kohm um) and the
* PMOS is barely on, so the gate is 0.5 um a unit on each side, about 13 kohm
* at k = 8 and a time constant near 0.6 ns on the 45 fF element.
xref out pg vref vdd sg13_lv_pmos w={0.58u*k} l=0.13u
xgnd out ng vss vss sg13_lv_nmos w={0.15u*k} l=0.13u
xcmn out tn vcm vss sg13_lv_nmos w={0.5u*k} l=0.13u
xcmp out tp vcm vdd sg13_lv_pmos w={0.5u*k} l=0.13u

.ends dac_driver
