* tt
.option seed=1
.temp 27
.param vdd=1.2
.param vref=1.0
