ota_stab: one OTA as in the filter, output returned to vcm, 10 mV input step
.include ../ip/ifp_ota.sp
.include ../ip/ifp_bias.sp

.param vdd=1.8

* supply and bias
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
iref vdd iref 10u
xbias vdd 0 iref vref vcm1 vcm2 vbn vbp vcn vcp ifp_bias

* a stiff 0.9 V for inn and the output return, because the bias block's vcm is
* filtered through 60 kOhm and the output current would move it
vcm vcm 0 0.9

* step source on top of vcm, 50 Ohm
vstep drive vcm dc 0 ac 1 pulse(0 10m 20n 0.1n 0.1n 1u 2u)
rdrive drive inp 50

* The output goes back to vcm through a 0 V source, because with only its capacitive
* load a few uA of offset would take it to a rail. The source reads the output current.
xdut vdd 0 inp vcm out vbp vcn vcp ifp_ota
vout out vcm 0
cout out 0 0.2p

* a second OTA for its noise, into a noiseless 1 kOhm so that the load adds nothing
vnoise vcmn vcm 0 ac 0
xnoisy vdd 0 vcmn vcm outn vbp vcn vcp ifp_ota
rnoise outn vcm 1k noisy=0

* R_E alone, for gm*R_E at this corner
vre retop 0 1
xre retop 0 0 sky130_fd_pr__res_high_po w=2.85 l=5.76

.control
set num_threads=1
op
let re = -1/i(vre)
let out_op_mv = 1000*(v(out) - v(vcm))
let iout_op_ua = 1e6*i(vout)
print out_op_mv iout_op_ua

* headroom over the 100 mVpp input range: vds beyond vdsat of each saturated device
dc vstep -0.05 0.05 0.01
* every device's margin is printed under one name, and the row holds each of them
let headroom_mv = 1000*vecmin(@m.xdut.xfa.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xfa.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xfb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xfb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xsa.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsa.msky130_fd_pr__nfet_01v8[vdsat])
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xsb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsb.msky130_fd_pr__nfet_01v8[vdsat])
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xma.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xma.msky130_fd_pr__nfet_01v8[vdsat])
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat])
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xpa.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xpm2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
print headroom_mv

* gm*R_E at 1 MHz and the excess phase at 20 MHz
ac dec 40 1e5 1e10
let gmag = mag(i(vout))/mag(v(inp) - v(vcm))
let gphase = 180/pi*cph(i(vout)/(v(inp) - v(vcm)))
meas ac gm1 find gmag at=1e6
meas ac phase20 find gphase at=20e6
let gm_re = gm1*op1.re
let phase20_deg = phase20
print gm_re phase20_deg

* noise factor: the OTA's output noise near 20 MHz over the part that R_E makes
noise v(outn) vnoise lin 5 19.8e6 20.2e6 1
setplot noise2
let re_noise = onoise_total_r.xnoisy.xre.rbody^2 + onoise_total_r.xnoisy.xre.rhead^2
let xi = onoise_total^2/re_noise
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
