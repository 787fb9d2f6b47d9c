* The cells of bench blocks
.subckt divider top middle bottom
r1 top middle 1k
r2 middle bottom 3k
.ends divider

.subckt load node
rload node 0 1meg
.ends load
