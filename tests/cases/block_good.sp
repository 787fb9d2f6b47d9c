Divider with a filter

* supply and divider
vtop top 0 {vref}
xdivider top middle 0 divider
rfilter middle out 1k
cfilter out 0 1p

* A copy of the cell that the netlist replaces
.subckt divider top middle bottom
r1 top middle 5k
r2 middle bottom 1k
.ends divider

.control
tran 1n 200n uic
meas tran settled find v(out) at=190n
let half = settled * 2
echo ratio = $&half
.endc
.end
