ota_stab: ota1 of one section, x forced, y held at vcm, 10 mV step at x
.include ../ip/ifp_section.sp
.include ../ip/ifp_bias.sp

.param vdd=1.8

* supply and bias
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
iref vdd iref 10u
xbias vdd 0 iref vref vcm1 vcm2 vbn vbp vcn vcp ifp_bias

* a stiff 0.9 V for the OTAs' reference input and the output return, because the bias
* block's vcm is filtered through 60 kOhm and the output current would move it
vcm vcm 0 0.9

* nominal code 26
vt1 hi 0 {vdd}
rt0 0 trim0 1k
rt1 hi trim1 1k
rt2 0 trim2 1k
rt3 hi trim3 1k
rt4 hi trim4 1k
rt5 0 trim5 1k

* The section is the drawn cell, so ota1 is judged as built. x is forced through 10 Ohm
* against its 12.5 pF bank, and R1 is shorted by tying in to x.
vstep drive vcm dc 0 ac 1 pulse(0 10m 20n 0.1n 0.1n 1u 2u)
rdrive drive x 10
xdut vdd 0 x x y vcm vbn vbp vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 ifp_section

* y goes back to vcm through a 0 V source, which reads ota1's output current. With y held,
* no current flows in the bank at y, and ota2's output goes into the forced x.
vout y vcm 0

* a second section for the noise of its ota1, x held by a noiseless 10 Ohm, the output
* current read as a voltage
vquiet xn vcm 0 ac 0
rquiet xn xq 10 noisy=0
xnoisy vdd 0 xq xq yn vcm vbn vbp vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 ifp_section
vnoise yn vcm 0
hnoise inoise 0 vnoise 1

* R_E alone, for gm*R_E, and a shorted one whose current noise is the reference for xi
vre retop 0 1
xre1 retop re1 0 sky130_fd_pr__res_high_po w=2.85 l=0.61
xre2 re1 re2 0 sky130_fd_pr__res_high_po w=2.85 l=0.61
xre3 re2 0 0 sky130_fd_pr__res_high_po w=2.85 l=0.61
vrn rnoise 0 0
xrn1 rnoise rn1 0 sky130_fd_pr__res_high_po w=2.85 l=0.61
xrn2 rn1 rn2 0 sky130_fd_pr__res_high_po w=2.85 l=0.61
xrn3 rn2 0 0 sky130_fd_pr__res_high_po w=2.85 l=0.61
hrn irnoise 0 vrn 1

.control
set num_threads=1
op
let re = -1/i(vre)
let iout_op_ua = 1e6*i(vout)
print iout_op_ua

* gm*R_E at 1 MHz and the excess phase at 20 and 25 MHz
ac dec 40 1e5 1e10
let gmag = mag(i(vout))/mag(v(x) - v(vcm))
let gphase = 180/pi*cph(i(vout)/(v(x) - v(vcm)))
meas ac gm1 find gmag at=1e6
meas ac phase20 find gphase at=20e6
meas ac phase25 find gphase at=25e6
let gm_re = gm1*op1.re
let phase20_deg = phase20
let phase25_deg = phase25
print gm_re phase20_deg phase25_deg

* noise factor: ota1's output current noise near 20 MHz over 4kT/R_E
noise v(inoise) vquiet lin 5 19.8e6 20.2e6 1
setplot noise2
let ota_noise = onoise_total
setplot ac1
noise v(irnoise) vquiet lin 5 19.8e6 20.2e6 1
setplot noise4
let xi = noise2.ota_noise^2/onoise_total^2
print xi

* output current step
tran 0.01n 60n
meas tran ibefore avg i(vout) from=15n to=19.9n
meas tran iafter avg i(vout) from=50n to=60n
meas tran ipeak max i(vout) from=20n to=50n
* a response that never passes its final value has no overshoot
let excess = ipeak - iafter
let overshoot_pct = 100*(excess + abs(excess))/2/(iafter - ibefore)
print overshoot_pct
.endc
.end
