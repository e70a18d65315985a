* ss_hot
.option seed=1 method=gear
.temp 125
.param vdd=1.08
