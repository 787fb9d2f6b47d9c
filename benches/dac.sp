dabsarcal DAC gain bench
.include dac.cir
.end
