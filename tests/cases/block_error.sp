Divider with an unknown cell

vtop top 0 {vref}
xdivider top middle 0 no_such_cell
rload middle 0 1k

.control
tran 1n 20n
meas tran settled find v(middle) at=10n
echo ratio = $&settled
.endc
.end
