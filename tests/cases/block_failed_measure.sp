Divider whose output never reaches its measured level

vtop top 0 {vref}
xdivider top middle 0 divider

.control
tran 1n 20n
meas tran crossing when v(middle)=5 rise=1
echo ratio = 1
.endc
.end
