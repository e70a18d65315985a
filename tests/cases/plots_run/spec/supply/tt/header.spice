* tt
.option seed=1 method=gear
.temp 27
.param vdd=1.2
