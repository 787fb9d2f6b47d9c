* Bootstrapped switch testbench

* Supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* Input source, about 100 ohm
* The level steps through 0 to 1 V in 0.1 V steps for the on-resistance, then
* takes the far ends for the four hold cases.
vsource source 0 pwl(
+ 0n 0 150n 0.0 151n 0.1 350n 0.1
+ 351n 0.2 550n 0.2 551n 0.3 750n 0.3
+ 751n 0.4 950n 0.4 951n 0.5 1150n 0.5
+ 1151n 0.6 1350n 0.6 1351n 0.7 1550n 0.7
+ 1551n 0.8 1750n 0.8 1751n 0.9 1950n 0.9
+ 1951n 1.0 2160n 1.0 2161n 1.0 2760n 1.0
+ 2761n 0.0 3360n 0.0 3361n 1.0 3960n 1.0
+ 3961n 0.0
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
+ 4119.2n 0
+ )
xsamplebuf sample sampleraw vdd vss sg13g2_buf_2
xsampleinv sample_b sample vdd vss sg13g2_inv_2

* Device under test
xdut in out sample sample_b vdd vss bootstrap_switch

* Array load, 1.18 pF
* The far plate moves the held top plate to the ends of its range.
xarray out plate cap_cmim w=28u l=28u
vbottom plate 0 pwl(
+ 0n 0 2325n 0 2326n -1.12 2755n -1.12
+ 2756n 0 2925n 0 2926n 1.1 3355n 1.1
+ 3356n 0 3525n 0 3526n 0.1 3955n 0.1
+ 3956n 0 4125n 0 4126n -0.12 4555n -0.12
+ 4556n 0
+ )
.ic v(out)=0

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
save in out sample sample_b vdd vss xdut.gate xdut.top xdut.bottom xdut.control
+ xdut.well xdut.guard
tran 1n 4580n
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

* Measure the droop of the four held cases over 400 ns
let droopmax = 0
let case = 0
while case < 4
  let topen = 2200n + case * 600n + 119n
  let tstart = topen + 15n
  let tend = topen + 415n
  meas tran held find v(out) at=$&tstart
  meas tran late find v(out) at=$&tend
  let droop = abs(late - held) / 1.9m
  echo droop_lsb_case$&case = $&droop
  echo top_v_case$&case = $&held
  if droop > droopmax
    let droopmax = droop
  end
  let case = case + 1
end
echo droop_lsb = $&droopmax

* Find the largest gate oxide voltage
* Each pair is a gate against the drain, source or body of one device.
let vox = 0
let vox = max(vox, vecmax(abs(xdut.gate - out)))
let vox = max(vox, vecmax(abs(xdut.gate - in)))
let vox = max(vox, vecmax(abs(xdut.gate - xdut.well)))
let vox = max(vox, vecmax(abs(xdut.gate - xdut.top)))
let vox = max(vox, vecmax(abs(xdut.gate - vdd)))
let vox = max(vox, vecmax(abs(xdut.gate - xdut.bottom)))
let vox = max(vox, vecmax(abs(xdut.gate - xdut.control)))
let vox = max(vox, vecmax(abs(sample_b - xdut.well)))
let vox = max(vox, vecmax(abs(sample_b - vss)))
let vox = max(vox, vecmax(abs(sample_b - xdut.bottom)))
let vox = max(vox, vecmax(abs(sample_b - xdut.guard)))
let vox = max(vox, vecmax(abs(xdut.control - xdut.top)))
let vox = max(vox, vecmax(abs(sample - xdut.control)))
let vox = max(vox, vecmax(abs(sample - xdut.bottom)))
let vox = max(vox, vecmax(abs(sample - vss)))
let vox = max(vox, vecmax(abs(sample - vdd)))
let vox = max(vox, vecmax(abs(vdd - xdut.guard)))
let vox = max(vox, vecmax(abs(vdd - vss)))
echo vox_max_v = $&vox
let voxmain = max(vecmax(abs(xdut.gate - out)), vecmax(abs(xdut.gate - in)))
let voxmain = max(voxmain, vecmax(abs(xdut.gate - xdut.well)))
echo vox_main_v = $&voxmain
let voxexcess = vox - vdd[0]
echo vox_over_vdd_v = $&voxexcess
.endc
.end
