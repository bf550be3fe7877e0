section: one section at the nominal code, driven through R_d and loaded by its buffer, f0 of v(x)
.include ../ip/ifp_buf.sp
.include ../ip/ifp_bias.sp
.include ../ip/ifp_section.sp

.param vdd=1.8

* supply and references
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
iref vdd iref 10u
xbias vdd 0 iref vref vcm1 vcm2 vbn vbp vcn vcp ifp_bias

* input through the driver's resistance
vsig sig 0 dc 0.9 ac 1
rd sig in 290

* nominal code 26
vt1 hi 0 {vdd}
rt0 0 trim0 1k
rt1 hi trim1 1k
rt2 0 trim2 1k
rt3 hi trim3 1k
rt4 hi trim4 1k
rt5 0 trim5 1k

xdut vdd 0 in x y vcm1 vbn vbp vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 ifp_section

* the buffer that follows, with the filter's output load
xbuf vdd 0 x out vcm1 vbp ifp_buf
vload ld 0 0.9
rload out ld 20k
cload out 0 1p

.control
set num_threads=1
save x
op

* f0 as the geometric centre of the -3 dB points
* The points start at zero, because a measure that fails keeps the value that it had.
ac lin 801 10e6 30e6
let gpk = 0
let fl = 0
let fh = 0
meas ac gpk max vdb(x)
let g3 = gpk - 3
meas ac fl when vdb(x)=g3 rise=1
meas ac fh when vdb(x)=g3 fall=1
if fl > 0 and fh > fl
  let f0 = sqrt(fl*fh)
  let f0_err_pct = 100*(f0/20e6 - 1)
  print f0_err_pct
else
  echo "section: v(x) has no -3 dB point on one side of its peak between 10 and 30 MHz"
end
.endc
.end
