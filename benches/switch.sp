* Bootstrapped switch testbench
.include switch.cir
.end
