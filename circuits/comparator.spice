* Double-tail comparator with PMOS inputs

.subckt comparator inp inn clk q qb vdd vss

* Clock inverter
xclkbn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xclkbp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* First stage tail
* Sized to stay in triode at ss_cold, where the pair needs all of the 0.55 V
* between VCM and 1.05 V, and to limit the current at ff_hot.
xtail1 tail clkb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Input pair
* At ss_cold the pair has about 0.5 V of VSG. There L=0.2 um gives the most
* current for its gate capacitance (gm/ID tables, sg13_lv_pmos, ss_cold:
* 0.64 uA/um and 0.68 fF/um at 0.5 V, against 0.29 uA/um at 0.13 um and
* 2.8 fF/um at 0.5 um). W*L=2.4 um2 gives 2.0 mV sigma from threshold
* mismatch alone. Cgg is about 4 fF in reset and 8 to 12 fF while
* integrating (0.33 and 0.7 to 1.0 fF/um).
xinp dip inp tail vdd sg13_lv_pmos w=12u l=0.2u ng=4
xinn din inn tail vdd sg13_lv_pmos w=12u l=0.2u ng=4

* First stage reset
xrstp dip clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xrstn din clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Integration capacitors
* Input noise is about 4kT*gamma/((gm/ID)*C*dV) whatever the current, and
* gm/ID is lowest at ff_hot (about 8). The 14 fF units bring dip and din to
* about 25 fF each, for 0.35 mV rms there.
xcip dip vss cap_cmim w=3u l=3u
xcin din vss cap_cmim w=3u l=3u

* Second stage inputs, released as dip and din rise
* They must hold lp and ln near vdd against xtail2 until dip and din have
* risen, or the latch decides on its own mismatch before the first stage
* has integrated.
xswp lp dip vdd vdd sg13_lv_pmos w=6u l=0.2u ng=1
xswn ln din vdd vdd sg13_lv_pmos w=6u l=0.2u ng=1

* Second stage latch
* Its mismatch is divided by the first stage gain of about 5, so the NMOS
* pair is long (3.9 mV sigma each).
xlatpp lp ln vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
xlatpn ln lp vdd vdd sg13_lv_pmos w=1u l=0.3u ng=1
xlatnp lp ln tail2 vss sg13_lv_nmos w=2u l=0.5u ng=1
xlatnn ln lp tail2 vss sg13_lv_nmos w=2u l=0.5u ng=1
xtail2 tail2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Latch output buffers
* The inverters give lp and ln a load that does not depend on the state
* held in the SR latch, which would otherwise show up as hysteresis.
xbufpn lpb lp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbufpp lpb lp vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
xbufnn lnb ln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xbufnp lnb ln vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1

* Output SR latch
* NOR pair set by lnb (q high) and reset by lpb. Both are low during
* reset, so the last decision is held.
xsn1 q lpb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xsn2 q qb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xsp1 sp lpb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xsp2 q qb sp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xrn1 qb lnb vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xrn2 qb q vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1
xrp1 rp lnb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xrp2 qb q rp vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

.ends comparator
