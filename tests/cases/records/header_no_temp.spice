* tt
.option seed=1 reltol=1e-4
.param vdd=1.8
