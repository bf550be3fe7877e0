* tt
.temp 27
.param vdd=1.8
.temp 85
