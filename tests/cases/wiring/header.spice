* tt
.option seed=1 rshunt=1e12
.temp 27
.param vdd=1.8
