noise: whole filter at the nominal code, output noise 1 to 40 MHz referred to the input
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
op

* gain at f0
ac lin 801 10e6 30e6
meas ac gpk max vdb(vout)
let gain_f0 = 10^(gpk/20)
let gain_f0_db = gpk
print gain_f0_db

* output noise, integrated
* The per-device table below also feeds benches/noise_flicker.tcl, which sums its 1/f terms.
noise v(vout) vsig lin 391 1e6 40e6 1

* spectral densities for the datasheet, in V/sqrt(Hz)
setplot noise1
wrdata noise_density.txt onoise_spectrum inoise_spectrum
setplot noise2
let vn_out_uv = 1e6*onoise_total
print vn_out_uv
print all
let vn_in_uv = vn_out_uv/ac1.gain_f0
print vn_in_uv
.endc
.end
