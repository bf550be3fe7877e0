startup: whole filter from a 1 us supply ramp to a settled output
.include ../ip/ifp_buf.sp
.include ../ip/ifp_bias.sp
.include ../ip/ifp_section.sp
.include ../ip/ifpass.sp

.param vdd=1.8

* supply and references
vdd vdd 0 pwl(0 0 1u {vdd})
vrefsrc refsrc 0 pwl(0 0 1u 0.9)
rref refsrc vref 1k
iref vdd iref 10u

* input: idle at 0.9 V, through the driver's resistance
vsig sig 0 pwl(0 0 1u 0.9)
rd sig vin 290

* nominal code 26
vt1 hi 0 pwl(0 0 1u {vdd})
rt0 0 trim0 1k
rt1 hi trim1 1k
rt2 0 trim2 1k
rt3 hi trim3 1k
rt4 hi trim4 1k
rt5 0 trim5 1k

xdut vdd 0 vin vout vref iref trim0 trim1 trim2 trim3 trim4 trim5 ifpass

* load
vload ld 0 pwl(0 0 1u 0.9)
rload vout ld 20k
cload vout 0 1p

.control
set num_threads=1
save vout
tran 2n 30u uic
let error = abs(v(vout) - 0.9)
meas tran tlast when error=0.03 cross=last
let settle_us = 1e6*(tlast - 1u)
print settle_us
meas tran vend avg v(vout) from=29u to=30u
.endc
.end
