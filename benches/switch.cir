* Bootstrapped switch testbench

.include design_constants.spice
.csparam lsb={lsb}

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Input source, about 100 ohm
* The level steps through 0 to 1 V in 0.1 V steps for the on-resistance and
* the straightness, then takes the far ends for the five hold cases.
vsource source 0 pwl(
+ 0n 0 150n 0.0 151n 0.1 350n 0.1
+ 351n 0.2 550n 0.2 551n 0.3 750n 0.3
+ 751n 0.4 950n 0.4 951n 0.5 1150n 0.5
+ 1151n 0.6 1350n 0.6 1351n 0.7 1550n 0.7
+ 1551n 0.8 1750n 0.8 1751n 0.9 1950n 0.9
+ 1951n 1.0 2160n 1.0 2161n 1.0 2760n 1.0
+ 2761n 0.0 3360n 0.0 3361n 1.0 3960n 1.0
+ 3961n 0.0 4560n 0.0 4561n 1.0
+ )
xrsource source in vss rsil w=0.5u l=7u

* Sampling clock, 109 ns tracks
vsampleraw sampleraw 0 pwl(
+ 0n 0 10n 0 10.1n {vdd} 119.1n {vdd}
+ 119.2n 0 210n 0 210.1n {vdd} 319.1n {vdd}
+ 319.2n 0 410n 0 410.1n {vdd} 519.1n {vdd}
+ 519.2n 0 610n 0 610.1n {vdd} 719.1n {vdd}
+ 719.2n 0 810n 0 810.1n {vdd} 919.1n {vdd}
+ 919.2n 0 1010n 0 1010.1n {vdd} 1119.1n {vdd}
+ 1119.2n 0 1210n 0 1210.1n {vdd} 1319.1n {vdd}
+ 1319.2n 0 1410n 0 1410.1n {vdd} 1519.1n {vdd}
+ 1519.2n 0 1610n 0 1610.1n {vdd} 1719.1n {vdd}
+ 1719.2n 0 1810n 0 1810.1n {vdd} 1919.1n {vdd}
+ 1919.2n 0 2010n 0 2010.1n {vdd} 2119.1n {vdd}
+ 2119.2n 0 2210n 0 2210.1n {vdd} 2319.1n {vdd}
+ 2319.2n 0 2810n 0 2810.1n {vdd} 2919.1n {vdd}
+ 2919.2n 0 3410n 0 3410.1n {vdd} 3519.1n {vdd}
+ 3519.2n 0 4010n 0 4010.1n {vdd} 4119.1n {vdd}
+ 4119.2n 0 4610n 0 4610.1n {vdd} 4719.1n {vdd}
+ 4719.2n 0
+ )

* Clock cells and wire loads of the analog top
xsamplebuf sample sampleraw vdd vss sg13g2_buf_4
xsampleinv sample_b sample vdd vss sg13g2_inv_4
xwiresample sample vss cparasitic c=20f
xwiresample_b sample_b vss cparasitic c=20f

* Device under test
xdut in out sample sample_b vdd vss bootstrap_switch

* Straightness, sources of 100 ohm and 1 kohm
* The two copies share one clock pair, as the two switches of the analog top
* do, and their arrays have the far plate at ground. The 0 V sources only read
* the input current.
vprobe100 source feed100 0
xrsource100 feed100 in100 vss rsil w=0.5u l=7u
xsamplebuf100 sample100 sampleraw vdd vss sg13g2_buf_4
xsampleinv100 sample_b100 sample100 vdd vss sg13g2_inv_4
xwiresample100 sample100 vss cparasitic c=20f
xwiresample_b100 sample_b100 vss cparasitic c=20f
xdut100 in100 out100 sample100 sample_b100 vdd vss bootstrap_switch
xarray100 out100 vss cap_cmim w=28u l=28u
vprobe1k source feed1k 0
xrsource1k feed1k in1k vss rppd w=0.5u l=1.7u
xdut1k in1k out1k sample100 sample_b100 vdd vss bootstrap_switch
xarray1k out1k vss cap_cmim w=28u l=28u

* Array load, 1.18 pF
* The far plate moves the held top plate to the ends of its range.
xarray out plate cap_cmim w=28u l=28u
vbottom plate 0 pwl(
+ 0n 0 2325n 0 2326n -1.12 2755n -1.12
+ 2756n 0 2925n 0 2926n 1.1 3355n 1.1
+ 3356n 0 3525n 0 3526n 0.1 3955n 0.1
+ 3956n 0 4125n 0 4126n -0.12 4555n -0.12
+ 4556n 0 4725n 0 4726n -1.0 5155n -1.0
+ 5156n 0
+ )
.ic v(out)=0 v(out100)=0 v(out1k)=0

* Probe current for the on-resistance, 10 uA late in each track
iload out 0 pwl(
+ 0n 0 90n 0 90.1n 10u 115n 10u
+ 115.1n 0 290n 0 290.1n 10u 315n 10u
+ 315.1n 0 490n 0 490.1n 10u 515n 10u
+ 515.1n 0 690n 0 690.1n 10u 715n 10u
+ 715.1n 0 890n 0 890.1n 10u 915n 10u
+ 915.1n 0 1090n 0 1090.1n 10u 1115n 10u
+ 1115.1n 0 1290n 0 1290.1n 10u 1315n 10u
+ 1315.1n 0 1490n 0 1490.1n 10u 1515n 10u
+ 1515.1n 0 1690n 0 1690.1n 10u 1715n 10u
+ 1715.1n 0 1890n 0 1890.1n 10u 1915n 10u
+ 1915.1n 0 2090n 0 2090.1n 10u 2115n 10u
+ 2115.1n 0
+ )

.control
set width=200
save i(vprobe100) i(vprobe1k) in in100 in1k out out100 out1k sample
+ sample100 sample_b sample_b100 vdd vss xdut.bottom xdut.control xdut.gate
+ xdut.guard xdut.release xdut.sense xdut.top xdut100.bottom xdut100.control
+ xdut100.gate xdut100.guard xdut100.release xdut100.sense xdut100.top
+ xdut1k.bottom xdut1k.control xdut1k.gate xdut1k.guard xdut1k.release
+ xdut1k.sense xdut1k.top
tran 1n 5180n
let drop = in - out
let drive = xdut.gate - in

* Measure the on-resistance at each input level
let ronmax = 0
let drivemin = 10
let step = 0
while step < 11
  let tquiet = step * 200n + 88n
  let tloaded = step * 200n + 114n
  meas tran quiet find drop at=$&tquiet
  meas tran loaded find drop at=$&tloaded
  meas tran boost find drive at=$&tquiet
  let ron = (loaded - quiet) / 10u
  let level = step / 10
  echo ron_at_$&step = $&ron
  if ron > ronmax
    let ronmax = ron
  end
  if boost < drivemin
    let drivemin = boost
  end
  let step = step + 1
end
echo ron_max_ohm = $&ronmax
echo boost_drive_min_v = $&drivemin

* Measure the droop of the five held cases over 400 ns
let droopmax = 0
let inrange = 0
let case = 0
while case < 5
  let topen = 2200n + case * 600n + 119n
  let tstart = topen + 15n
  let tend = topen + 415n
  meas tran held find v(out) at=$&tstart
  meas tran late find v(out) at=$&tend
  let droop = abs(late - held) / lsb
  echo droop_lsb_case$&case = $&droop
  echo top_v_case$&case = $&held
  if droop > droopmax
    let droopmax = droop
  end
  if (case eq 1) or (case eq 4)
    let inrange = max(inrange, droop)
  end
  let case = case + 1
end
echo droop_lsb = $&droopmax
echo droop_in_range_lsb = $&inrange

* Measure the held values and the input current at each turn-off
let level = vector(11) / 10
let draw100 = abs(i(vprobe100))
let draw1k = abs(i(vprobe1k))
let held100 = vector(11)
let held1k = vector(11)
let peak100 = 0
let peak1k = 0
let step = 0
while step < 11
  let tedge = step * 200n + 118n
  let theld = step * 200n + 125n
  let tlate = step * 200n + 135n
  meas tran value100 find v(out100) at=$&theld
  meas tran value1k find v(out1k) at=$&theld
  meas tran current100 max draw100 from=$&tedge to=$&tlate
  meas tran current1k max draw1k from=$&tedge to=$&tlate
  let held100[step] = value100
  let held1k[step] = value1k
  let peak100 = max(peak100, current100)
  let peak1k = max(peak1k, current1k)
  let step = step + 1
end

* Fit a straight line to each and take the largest deviation
let sumx = 0
let sumxx = 0
let sum100 = 0
let sumx100 = 0
let sum1k = 0
let sumx1k = 0
let step = 0
while step < 11
  let sumx = sumx + level[step]
  let sumxx = sumxx + level[step] * level[step]
  let sum100 = sum100 + held100[step]
  let sumx100 = sumx100 + level[step] * held100[step]
  let sum1k = sum1k + held1k[step]
  let sumx1k = sumx1k + level[step] * held1k[step]
  let step = step + 1
end
let denominator = 11 * sumxx - sumx * sumx
let slope100 = (11 * sumx100 - sumx * sum100) / denominator
let offset100 = (sum100 - slope100 * sumx) / 11
let slope1k = (11 * sumx1k - sumx * sum1k) / denominator
let offset1k = (sum1k - slope1k * sumx) / 11
let bend100 = vecmax(abs(held100 - offset100 - slope100 * level)) / lsb
let bend1k = vecmax(abs(held1k - offset1k - slope1k * level)) / lsb
echo line_error_100_lsb = $&bend100
echo line_error_1k_lsb = $&bend1k
echo gain_100 = $&slope100
echo gain_1k = $&slope1k
let peak100ua = peak100 / 1u
let peak1kua = peak1k / 1u
echo turnoff_current_100_ua = $&peak100ua
echo turnoff_current_1k_ua = $&peak1kua

* Find the largest gate oxide voltage
* Each pair is a gate against the drain, source or body of one device, in
* every copy of the switch.
let vox = 0
* xdut
let vox = max(vox, vecmax(abs(xdut.gate - out)))
let vox = max(vox, vecmax(abs(xdut.gate - in)))
let vox = max(vox, vecmax(abs(xdut.gate - xdut.bottom)))
let vox = max(vox, vecmax(abs(xdut.gate - xdut.top)))
let vox = max(vox, vecmax(abs(xdut.gate - vdd)))
let vox = max(vox, vecmax(abs(xdut.release - xdut.bottom)))
let vox = max(vox, vecmax(abs(xdut.release - vss)))
let vox = max(vox, vecmax(abs(xdut.control - xdut.gate)))
let vox = max(vox, vecmax(abs(xdut.control - xdut.top)))
let vox = max(vox, vecmax(abs(sample - xdut.control)))
let vox = max(vox, vecmax(abs(sample - xdut.bottom)))
let vox = max(vox, vecmax(abs(sample - vss)))
let vox = max(vox, vecmax(abs(sample - vdd)))
let vox = max(vox, vecmax(abs(vdd - xdut.guard)))
let vox = max(vox, vecmax(abs(vdd - vss)))
let vox = max(vox, vecmax(abs(sample_b - xdut.guard)))
let vox = max(vox, vecmax(abs(sample_b - vss)))
let vox = max(vox, vecmax(abs(vdd - xdut.gate)))
let vox = max(vox, vecmax(abs(vdd - xdut.sense)))
let vox = max(vox, vecmax(abs(xdut.sense - xdut.release)))
let vox = max(vox, vecmax(abs(xdut.sense - vss)))
* xdut100
let vox = max(vox, vecmax(abs(xdut100.gate - out100)))
let vox = max(vox, vecmax(abs(xdut100.gate - in100)))
let vox = max(vox, vecmax(abs(xdut100.gate - xdut100.bottom)))
let vox = max(vox, vecmax(abs(xdut100.gate - xdut100.top)))
let vox = max(vox, vecmax(abs(xdut100.gate - vdd)))
let vox = max(vox, vecmax(abs(xdut100.release - xdut100.bottom)))
let vox = max(vox, vecmax(abs(xdut100.release - vss)))
let vox = max(vox, vecmax(abs(xdut100.control - xdut100.gate)))
let vox = max(vox, vecmax(abs(xdut100.control - xdut100.top)))
let vox = max(vox, vecmax(abs(sample100 - xdut100.control)))
let vox = max(vox, vecmax(abs(sample100 - xdut100.bottom)))
let vox = max(vox, vecmax(abs(sample100 - vss)))
let vox = max(vox, vecmax(abs(sample100 - vdd)))
let vox = max(vox, vecmax(abs(vdd - xdut100.guard)))
let vox = max(vox, vecmax(abs(vdd - vss)))
let vox = max(vox, vecmax(abs(sample_b100 - xdut100.guard)))
let vox = max(vox, vecmax(abs(sample_b100 - vss)))
let vox = max(vox, vecmax(abs(vdd - xdut100.gate)))
let vox = max(vox, vecmax(abs(vdd - xdut100.sense)))
let vox = max(vox, vecmax(abs(xdut100.sense - xdut100.release)))
let vox = max(vox, vecmax(abs(xdut100.sense - vss)))
* xdut1k
let vox = max(vox, vecmax(abs(xdut1k.gate - out1k)))
let vox = max(vox, vecmax(abs(xdut1k.gate - in1k)))
let vox = max(vox, vecmax(abs(xdut1k.gate - xdut1k.bottom)))
let vox = max(vox, vecmax(abs(xdut1k.gate - xdut1k.top)))
let vox = max(vox, vecmax(abs(xdut1k.gate - vdd)))
let vox = max(vox, vecmax(abs(xdut1k.release - xdut1k.bottom)))
let vox = max(vox, vecmax(abs(xdut1k.release - vss)))
let vox = max(vox, vecmax(abs(xdut1k.control - xdut1k.gate)))
let vox = max(vox, vecmax(abs(xdut1k.control - xdut1k.top)))
let vox = max(vox, vecmax(abs(sample100 - xdut1k.control)))
let vox = max(vox, vecmax(abs(sample100 - xdut1k.bottom)))
let vox = max(vox, vecmax(abs(sample100 - vss)))
let vox = max(vox, vecmax(abs(sample100 - vdd)))
let vox = max(vox, vecmax(abs(vdd - xdut1k.guard)))
let vox = max(vox, vecmax(abs(vdd - vss)))
let vox = max(vox, vecmax(abs(sample_b100 - xdut1k.guard)))
let vox = max(vox, vecmax(abs(sample_b100 - vss)))
let vox = max(vox, vecmax(abs(vdd - xdut1k.gate)))
let vox = max(vox, vecmax(abs(vdd - xdut1k.sense)))
let vox = max(vox, vecmax(abs(xdut1k.sense - xdut1k.release)))
let vox = max(vox, vecmax(abs(xdut1k.sense - vss)))
echo vox_max_v = $&vox
let voxmain = max(vecmax(abs(xdut.gate - out)), vecmax(abs(xdut.gate - in)))
let voxmain = max(voxmain, vecmax(abs(xdut.gate - xdut.bottom)))
echo vox_main_v = $&voxmain
let voxexcess = vox - vdd[0]
echo vox_over_vdd_v = $&voxexcess
let voxmainexcess = voxmain - vdd[0]
echo vox_main_over_vdd_v = $&voxmainexcess

* Find the largest drain-to-source voltage
* Each pair is the drain and source of one device, in every copy of the
* switch: xmain, xinput, xcharge, xbottom, xboost, xcontrolon and
* xcontrolstart, xcontroloff, xdischarge, xguard, xsense, xreleaseup and
* xreleasedown. Every turn-off of the bench counts, the last five with the
* input at 0 V and at 1 V.
let vds = 0
* xdut
let vds = max(vds, vecmax(abs(out - in)))
let vds = max(vds, vecmax(abs(xdut.bottom - in)))
let vds = max(vds, vecmax(abs(xdut.top - vdd)))
let vds = max(vds, vecmax(abs(xdut.bottom - vss)))
let vds = max(vds, vecmax(abs(xdut.gate - xdut.top)))
let vds = max(vds, vecmax(abs(xdut.control - xdut.bottom)))
let vds = max(vds, vecmax(abs(xdut.control - vdd)))
let vds = max(vds, vecmax(abs(xdut.gate - xdut.guard)))
let vds = max(vds, vecmax(abs(xdut.guard - vss)))
let vds = max(vds, vecmax(abs(xdut.gate - xdut.sense)))
let vds = max(vds, vecmax(abs(xdut.release - vdd)))
let vds = max(vds, vecmax(abs(xdut.release - vss)))
* xdut100
let vds = max(vds, vecmax(abs(out100 - in100)))
let vds = max(vds, vecmax(abs(xdut100.bottom - in100)))
let vds = max(vds, vecmax(abs(xdut100.top - vdd)))
let vds = max(vds, vecmax(abs(xdut100.bottom - vss)))
let vds = max(vds, vecmax(abs(xdut100.gate - xdut100.top)))
let vds = max(vds, vecmax(abs(xdut100.control - xdut100.bottom)))
let vds = max(vds, vecmax(abs(xdut100.control - vdd)))
let vds = max(vds, vecmax(abs(xdut100.gate - xdut100.guard)))
let vds = max(vds, vecmax(abs(xdut100.guard - vss)))
let vds = max(vds, vecmax(abs(xdut100.gate - xdut100.sense)))
let vds = max(vds, vecmax(abs(xdut100.release - vdd)))
let vds = max(vds, vecmax(abs(xdut100.release - vss)))
* xdut1k
let vds = max(vds, vecmax(abs(out1k - in1k)))
let vds = max(vds, vecmax(abs(xdut1k.bottom - in1k)))
let vds = max(vds, vecmax(abs(xdut1k.top - vdd)))
let vds = max(vds, vecmax(abs(xdut1k.bottom - vss)))
let vds = max(vds, vecmax(abs(xdut1k.gate - xdut1k.top)))
let vds = max(vds, vecmax(abs(xdut1k.control - xdut1k.bottom)))
let vds = max(vds, vecmax(abs(xdut1k.control - vdd)))
let vds = max(vds, vecmax(abs(xdut1k.gate - xdut1k.guard)))
let vds = max(vds, vecmax(abs(xdut1k.guard - vss)))
let vds = max(vds, vecmax(abs(xdut1k.gate - xdut1k.sense)))
let vds = max(vds, vecmax(abs(xdut1k.release - vdd)))
let vds = max(vds, vecmax(abs(xdut1k.release - vss)))
echo vds_max_v = $&vds
let vdsdischarge = max(vecmax(abs(xdut.gate - xdut.guard)), vecmax(abs(xdut100.gate - xdut100.guard)))
let vdsdischarge = max(vdsdischarge, vecmax(abs(xdut1k.gate - xdut1k.guard)))
echo vds_discharge_v = $&vdsdischarge
.endc
