* ss_cold
.option seed=1 method=gear
.temp -40
.param vdd=1.08
