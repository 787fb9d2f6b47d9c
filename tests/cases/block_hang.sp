Divider whose control block never ends

vtop top 0 {vref}
xdivider top middle 0 divider

.control
tran 1n 20n
let count = 0
while count >= 0
  let count = count + 1
end
.endc
.end
