Divider that prints no ratio

vtop top 0 {vref}
xdivider top middle 0 divider

.control
tran 1n 20n
meas tran settled find v(middle) at=10n
echo ratio outside the window
.endc
.end
