* tt, without transistor models
.temp 27
.param vdd=1.2
.param vref=0.54
