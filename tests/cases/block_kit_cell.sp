Divider behind a kit inverter that the netlist lacks

vtop top 0 {vref}
xinverter drive top vtop 0 sg13g2_inv_1
xdivider drive middle 0 divider

.control
tran 1n 20n
meas tran settled find v(middle) at=10n
echo ratio = $&settled
.endc
.end
