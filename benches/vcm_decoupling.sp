vcm_decoupling: whole filter at the nominal code, gain at f0 with each vcm's MIM doubled
.include ../ip/ifp_buf.sp
.include ../ip/ifp_bias.sp
.include ../ip/ifp_section.sp
.include ../ip/ifpass.sp

.param vdd=1.8

* supply and references
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
iref vdd iref 10u

* input: 0.9 V through the driver's resistance
vsig sig 0 dc 0.9 ac 1
rd sig vin 290

* nominal code 26
vt1 hi 0 {vdd}
rt0 0 trim0 1k
rt1 hi trim1 1k
rt2 0 trim2 1k
rt3 hi trim3 1k
rt4 hi trim4 1k
rt5 0 trim5 1k

xdut vdd 0 vin vout vref iref trim0 trim1 trim2 trim3 trim4 trim5 ifpass

* load
vload ld 0 0.9
rload vout ld 20k
cload vout 0 1p

.control
set num_threads=1
save vout
op

* f0 from the -3 dB points, and the gain there
ac lin 801 10e6 30e6
meas ac gpk max vdb(vout)
let g3 = gpk - 3
meas ac fl when vdb(vout)=g3 rise=1
meas ac fh when vdb(vout)=g3 fall=1
let f0 = sqrt(fl*fh)
meas ac gain_normal find vdb(vout) at=$&f0

* The kit's MIM is a subcircuit around one capacitor c1, so doubling that capacitor doubles
* the vcm filter's plate. Both are read back, because a missed alter would show no shift.
let cvcm1 = @c.xdut.xbias.xccm1.c1[capacitance]
let cvcm2 = @c.xdut.xbias.xccm2.c1[capacitance]
alter @c.xdut.xbias.xccm1.c1[capacitance] = 2*cvcm1
alter @c.xdut.xbias.xccm2.c1[capacitance] = 2*cvcm2
let cap_ratio = (@c.xdut.xbias.xccm1.c1[capacitance]/cvcm1 + @c.xdut.xbias.xccm2.c1[capacitance]/cvcm2)/2
print cap_ratio

ac lin 801 10e6 30e6
meas ac gain_doubled find vdb(vout) at=$&ac1.f0
let gain_shift_db = gain_doubled - ac1.gain_normal
let f0_mhz = 1e-6*ac1.f0
print f0_mhz gain_shift_db
.endc
.end
