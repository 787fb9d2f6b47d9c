* DAC driver step testbench
.include driver.cir
.end
