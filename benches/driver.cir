* DAC driver step testbench

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Reference and common mode, 50 ohm and 2 nF each
vrefsource refsource 0 {vref}
xrref refsource vref vss rsil w=2u l=14u
xcref vref vss cap_cmim w=1155u l=1155u
vcmsource cmsource 0 {vcm}
xrcm cmsource vcm vss rsil w=2u l=14u
xccm vcm vss cap_cmim w=1155u l=1155u

* Shared rail wiring
xwireref vref vss cparasitic c=100f
xwirecm vcm vss cparasitic c=100f

* Controls, 100 ps edges
* hi moves the 16 elements to vref at 60 ns and back to vcm at 160 ns;
* lo moves them to ground at 260 ns and back at 360 ns.
vhi hi 0 pulse(0 {vdd} 60n 100p 100p 100n 1u)
vlo lo 0 pulse(0 {vdd} 260n 100p 100p 100n 1u)

* Switched elements, the 256 LSB step
xdrive0 b0 hi lo vref vcm vdd vss dac_driver k=8
xdrive1 b1 hi lo vref vcm vdd vss dac_driver k=8
xdrive2 b2 hi lo vref vcm vdd vss dac_driver k=8
xdrive3 b3 hi lo vref vcm vdd vss dac_driver k=8
xdrive4 b4 hi lo vref vcm vdd vss dac_driver k=8
xdrive5 b5 hi lo vref vcm vdd vss dac_driver k=8
xdrive6 b6 hi lo vref vcm vdd vss dac_driver k=8
xdrive7 b7 hi lo vref vcm vdd vss dac_driver k=8
xdrive8 b8 hi lo vref vcm vdd vss dac_driver k=8
xdrive9 b9 hi lo vref vcm vdd vss dac_driver k=8
xdrive10 b10 hi lo vref vcm vdd vss dac_driver k=8
xdrive11 b11 hi lo vref vcm vdd vss dac_driver k=8
xdrive12 b12 hi lo vref vcm vdd vss dac_driver k=8
xdrive13 b13 hi lo vref vcm vdd vss dac_driver k=8
xdrive14 b14 hi lo vref vcm vdd vss dac_driver k=8
xdrive15 b15 hi lo vref vcm vdd vss dac_driver k=8

* Parked elements
xpark16 b16 vss vss vref vcm vdd vss dac_driver k=8
xpark17 b17 vss vss vref vcm vdd vss dac_driver k=8
xpark18 b18 vss vss vref vcm vdd vss dac_driver k=8
xpark19 b19 vss vss vref vcm vdd vss dac_driver k=8
xpark20 b20 vss vss vref vcm vdd vss dac_driver k=8
xpark21 b21 vss vss vref vcm vdd vss dac_driver k=8
xpark22 b22 vss vss vref vcm vdd vss dac_driver k=8
xpark23 b23 vss vss vref vcm vdd vss dac_driver k=8
xpark24 b24 vss vss vref vcm vdd vss dac_driver k=8
xpark25 b25 vss vss vref vcm vdd vss dac_driver k=8
xpark26 b26 vss vss vref vcm vdd vss dac_driver k=8
xpark27 b27 vss vss vref vcm vdd vss dac_driver k=8
xpark28 b28 vss vss vref vcm vdd vss dac_driver k=8
xpark29 b29 vss vss vref vcm vdd vss dac_driver k=8
xpark30 b30 vss vss vref vcm vdd vss dac_driver k=8
xpark31 b31 vss vss vref vcm vdd vss dac_driver k=4
xpark32 b32 vss vss vref vcm vdd vss dac_driver k=2
xpark33 b33 vss vss vref vcm vdd vss dac_driver k=1
xpark34 b34 vss vss vref vcm vdd vss dac_driver k=1
xpark35 b35 vss vss vref vcm vdd vss dac_driver k=1

* Bottom plate wiring
xwire0 b0 vss cparasitic c=2f
xwire1 b1 vss cparasitic c=2f
xwire2 b2 vss cparasitic c=2f
xwire3 b3 vss cparasitic c=2f
xwire4 b4 vss cparasitic c=2f
xwire5 b5 vss cparasitic c=2f
xwire6 b6 vss cparasitic c=2f
xwire7 b7 vss cparasitic c=2f
xwire8 b8 vss cparasitic c=2f
xwire9 b9 vss cparasitic c=2f
xwire10 b10 vss cparasitic c=2f
xwire11 b11 vss cparasitic c=2f
xwire12 b12 vss cparasitic c=2f
xwire13 b13 vss cparasitic c=2f
xwire14 b14 vss cparasitic c=2f
xwire15 b15 vss cparasitic c=2f
xwire16 b16 vss cparasitic c=2f
xwire17 b17 vss cparasitic c=2f
xwire18 b18 vss cparasitic c=2f
xwire19 b19 vss cparasitic c=2f
xwire20 b20 vss cparasitic c=2f
xwire21 b21 vss cparasitic c=2f
xwire22 b22 vss cparasitic c=2f
xwire23 b23 vss cparasitic c=2f
xwire24 b24 vss cparasitic c=2f
xwire25 b25 vss cparasitic c=2f
xwire26 b26 vss cparasitic c=2f
xwire27 b27 vss cparasitic c=2f
xwire28 b28 vss cparasitic c=2f
xwire29 b29 vss cparasitic c=2f
xwire30 b30 vss cparasitic c=2f
xwire31 b31 vss cparasitic c=2f
xwire32 b32 vss cparasitic c=2f
xwire33 b33 vss cparasitic c=2f
xwire34 b34 vss cparasitic c=2f
xwire35 b35 vss cparasitic c=2f

* Array
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34 b35 cap_array

* Top plate sampled to vcm, then held
* The input switch gives the top plate its DC path and its real load; the
* comparator input is a wire load.
vtrack trackraw 0 pulse(0 {vdd} 5n 100p 100p 30n 1u)
xtrackbuf sample trackraw vdd vss sg13g2_buf_2
xtrackinv sample_b sample vdd vss sg13g2_inv_2
vcmin cmin 0 {vcm}
xrin cmin swin vss rsil w=0.5u l=7u
xswitch swin top sample sample_b vdd vss bootstrap_switch
xwiretop top vss cparasitic c=10f

* Start the held top plate at vcm; the array alone gives it no DC path
.ic v(top)={vcm}

.control
set width=200
save top vref vcm hi lo xdrive0.pg xdrive0.ng xdrive0.tn xdrive0.tp
tran 0.5n 460n

* Measure the steps and returns
meas tran start find v(top) at=59n
meas tran highsettled find v(top) at=154n
meas tran highearly find v(top) at=74n
meas tran lowsettled find v(top) at=354n
meas tran lowearly find v(top) at=274n
meas tran highback find v(top) at=254n
meas tran lowback find v(top) at=454n
meas tran cmstart find v(vcm) at=59n
meas tran cmhighback find v(vcm) at=254n
meas tran cmlowback find v(vcm) at=454n
let stephigh = highsettled - start
let steplow = start - lowsettled
let lsbhigh = stephigh / 256
let lsblow = steplow / 256
let errorhigh = abs(highearly - highsettled) / lsbhigh
let errorlow = abs(lowearly - lowsettled) / lsblow
let settle = max(errorhigh, errorlow)
echo step_high_v = $&stephigh
echo step_low_v = $&steplow
echo settle_error_high_lsb = $&errorhigh
echo settle_error_low_lsb = $&errorlow
echo settle_error_lsb = $&settle

* Take each time constant from the 50% and 95% crossings
let half = start + stephigh / 2
let near = start + stephigh * 0.95
meas tran thalf when v(top)=$&half td=59n cross=1
meas tran tnear when v(top)=$&near td=59n cross=1
let tauref = (tnear - thalf) / ln(10) * 1e9
let half = highsettled - stephigh / 2
let near = highsettled - stephigh * 0.95
meas tran thalf when v(top)=$&half td=159n cross=1
meas tran tnear when v(top)=$&near td=159n cross=1
let taucmhigh = (tnear - thalf) / ln(10) * 1e9
let half = start - steplow / 2
let near = start - steplow * 0.95
meas tran thalf when v(top)=$&half td=259n cross=1
meas tran tnear when v(top)=$&near td=259n cross=1
let taugnd = (tnear - thalf) / ln(10) * 1e9
let half = lowsettled + steplow / 2
let near = lowsettled + steplow * 0.95
meas tran thalf when v(top)=$&half td=359n cross=1
meas tran tnear when v(top)=$&near td=359n cross=1
let taucmlow = (tnear - thalf) / ln(10) * 1e9
let taucm = max(taucmhigh, taucmlow)
echo tau_vref_ns = $&tauref
echo tau_ground_ns = $&taugnd
echo tau_vcm_ns = $&taucm

* Residue of each return to vcm after 94 ns
let residuehigh = abs(highback - start) / stephigh
let residuelow = abs(lowback - start) / steplow
let residue = max(residuehigh, residuelow)
echo residue_high_ratio = $&residuehigh
echo residue_low_ratio = $&residuelow
echo residue_ratio = $&residue

* Residue with the vcm rail's own recovery taken out
* With every bottom plate on vcm the top plate follows the rail one to one,
* and the single-side bench disturbs the rail in a way the paired sides cancel.
let railhigh = abs(highback - start - (cmhighback - cmstart)) / stephigh
let raillow = abs(lowback - start - (cmlowback - cmstart)) / steplow
let residuedriver = max(railhigh, raillow)
echo residue_driver_ratio = $&residuedriver

* Check break before make in one driver
* A path counts as on once its gate drive passes 0.3 V, below any threshold.
let refon = (vref - xdrive0.pg) gt 0.3
let gndon = xdrive0.ng gt 0.3
let cmon = ((xdrive0.tn - vcm) gt 0.3) or ((vcm - xdrive0.tp) gt 0.3)
let both = (refon and gndon) or (refon and cmon) or (gndon and cmon)
let overlap = integ(both)
let overlapns = overlap[length(overlap) - 1] * 1e9
echo overlap_ns = $&overlapns
meas tran refmin min v(vref)
meas tran cmmin min v(vcm)
meas tran cmmax max v(vcm)
.endc
