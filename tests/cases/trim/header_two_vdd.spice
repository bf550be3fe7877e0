* tt
.param MC_MM_SWITCH=0
.param vdd=1.8
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.62
