tran: whole filter at the nominal code, f0 by AC, then idle and a 100 mVpp tone at f0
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

* input: 0.9 V with a tone, through the driver's resistance
vsig sig 0 dc 0.9 ac 1 sin(0.9 0 20e6 2u)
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
save vout vdd vdd#branch xdut.vcm1
op

* f0 from the -3 dB points of the fourth-order response
ac lin 801 10e6 30e6
meas ac gpk max vdb(vout)
let g3 = gpk - 3
meas ac fl when vdb(vout)=g3 rise=1
meas ac fh when vdb(vout)=g3 fall=1
let f0 = sqrt(fl*fh)
let f0_err_pct = 100*(f0/20e6 - 1)
print f0_err_pct

* 2 us idle, then the tone at f0
alter @vsig[sin] = [ 0.9 0.05 $&f0 2u ]
tran 0.5n 3.6u 0 1n
meas tran vidle avg v(vout) from=1.5u to=2u
meas tran iidle avg vdd#branch from=1.5u to=2u
meas tran vsupply avg v(vdd) from=1.5u to=2u
let vdc_err_mv = 1000*(vidle - 0.9)
let p_mw = -1000*iidle*vsupply
print vdc_err_mv p_mw
meas tran vpp pp v(vout) from=3.2u to=3.6u
let gain_db = 20*log10(vpp/0.1)
print gain_db
meas tran vcm_pp pp v(xdut.vcm1) from=3.2u to=3.6u
let vcm_ripple_mv = 1000*vcm_pp
print vcm_ripple_mv
.endc
.end
