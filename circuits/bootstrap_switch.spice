* Bootstrapped input switch

.subckt bootstrap_switch in out sample sample_b vdd vss

* Main switch
* The drain is the inner finger, so the top plate sees the smaller junction.
* 3 um gives 415 ohm at ss_cold and 446 ohm at ss_hot (switch bench)
xmain out gate in bottom sg13_lv_nmos w=3u l=0.13u ng=2

* Isolated body
* The main switch, the input device and xcontrolon share an isolated p-well
* tied to the bootstrap capacitor's bottom plate. The well follows the input
* while tracking and sits at vss during hold, and it can never be above the
* bottom plate, so no source junction in it is forward-biased.
* 4 um square holds the three devices and keeps the bottom plate light
xiso bottom vdd vss isolbox w=4u l=4u

* Bootstrap capacitor
* 150 fF against about 21 fF on the boosted node keeps 88% of VDD as drive
xboot top bottom cap_cmim w=10u l=10u

* Recharge during hold
* 2 um pulls the top plate down to VDD as fast as the gate falls at turn-off
xcharge top gate vdd top sg13_lv_pmos w=2u l=0.13u
* 2 um holds the bottom plate at vss against the charge sharing at turn-on
xbottom bottom release vss vss sg13_lv_nmos w=2u l=0.13u

* Boost during track
* The input device is weak on purpose. The gate first rises to VDD, and the
* bottom plate then follows the input about 1 ns later, behind the top plate,
* so that the gate never leads the top plate, the input or the well by more
* than VDD.
* 0.3/1 um sets that delay, 90% of the input 1.4 ns after sample at tt
xinput bottom gate in bottom sg13_lv_nmos w=0.3u l=1u
* 0.5 um lifts the gate to 90% of VDD 0.3 ns after sample at tt
xboost gate control top top sg13_lv_pmos w=0.5u l=0.13u
* 0.3 um only holds control at the bottom plate while tracking
xcontrolon control gate bottom bottom sg13_lv_nmos w=0.3u l=0.13u
* 0.5 um turns xboost on within the sample edge
xcontrolstart control sample bottom vss sg13_lv_nmos w=0.5u l=0.13u
* 0.3 um keeps the kick of the rising sample edge on control small
xcontroloff control sample vdd vdd sg13_lv_pmos w=0.3u l=0.13u
* About 6 fF absorbs the rest of that kick, which put 1.21 V across xboost
* at ss_cold without it
xcontrolhold control vss cap_cmim w=2u l=2u

* Gate discharge
* The cascode, gated by vdd, keeps the boosted gate off xguard. xguard limits
* the discharge current, so guard stays near vdd less the cascode's gate-source
* voltage while the gate falls, and the cascode holds at most 1.47 V from drain
* to source.
* 3.5 um in its own well, with the body on guard to take out the body effect
xdischarge gate vdd guard guard sg13_lv_nmos w=3.5u l=0.13u ng=2
xisodischarge guard vdd vss isolbox w=3u l=3u
* 0.3/0.25 um sets the discharge current. At tt the gate comes within 0.5 V of
* the input about 0.3 ns after sample falls, at either end of the input range.
xguard guard sample_b vss vss sg13_lv_nmos w=0.3u l=0.25u

* Release of the bottom plate
* The bottom plate is pulled down only once the boosted gate has fallen to
* about 0.2 V, when the main switch and the input device are off, so that the
* input never sees a path to vss. xsense copies the gate up to VDD less a
* threshold, and the inverter turns that into the release.
* 0.3 um, loaded only by the release inverter
xsense gate vdd sense vss sg13_lv_nmos w=0.3u l=0.13u
* Smallest devices, with the pull-down stronger so that the weak high on sense
* still gives a clean low
xreleaseup release sense vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xreleasedown release sense vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends bootstrap_switch
