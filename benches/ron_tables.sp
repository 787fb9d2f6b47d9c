* On-resistance tables for sg13 lv switches

* Bias
* Each device is 10 um wide with 10 mV across it. The gate source rides on
* the source node so that one nested sweep covers gate drive and source level.
* The NMOS body sits at ground and the PMOS body at vdd, as in the switches.
.param vdd=1.2
vsource src 0 0
vdrive gaten src 0
edrivep gatep src gaten src -1
vdrain drain src 10m
vdrainp drainp src -10m
vbulk bulkp 0 {vdd}

* Devices
xn drain gaten src 0 sg13_lv_nmos w=10u l=0.13u ng=2
xp drainp gatep src bulkp sg13_lv_pmos w=10u l=0.13u ng=2

.control
set width=200
save i(vdrain) i(vdrainp) gaten src

* Sweep gate drive and source level
dc vdrive 0.4 1.3 0.05 vsource 0 1.1 0.05

* Print one row a point, in ohm times um
let points = length(i(vdrain))
let row = 0
while row < points
  let drive = v(gaten)[row] - v(src)[row]
  let level = v(src)[row]
  let ronn = abs(0.01 / i(vdrain)[row]) * 10
  let ronp = abs(0.01 / i(vdrainp)[row]) * 10
  echo ron $&level $&drive $&ronn $&ronp
  let row = row + 1
end
.endc
.end
