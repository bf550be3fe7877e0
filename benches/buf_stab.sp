buf_stab: level-hold loop of ifp_buf, 10 mV step on vcm

.include ../ip/ifp_buf.sp
.include ../ip/ifp_bias.sp

* supplies and bias
vsup vdd 0 {vdd}
vmeas vdd vddbuf 0
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
iref vdd iref 10u
xbias vdd 0 iref vref vcm1 vcm2 vbn vbp vcn vcp ifp_bias

* vcm step after 5 us of settling
vcmsrc vcmdrive 0 pwl(0 0.9 5u 0.9 5.001u 0.91)
rcm vcmdrive vcm 1k

* input from node x, output load of the last buffer
vx xdrive 0 0.9
rx xdrive in 2.82k
vref ref 0 0.9
rload out ref 20k
cload out 0 1p

xbuf vddbuf 0 in out vcm vbp ifp_buf

.control
set num_threads=1
save v(vcm) v(out) v(xbuf.rsrc) v(xbuf.gate) v(xbuf.rgate) i(vmeas)
tran 0.5n 10u 0 2n

* levels before the step
meas tran gate_v avg v(xbuf.gate) from=4.5u to=4.99u
meas tran rgate_v avg v(xbuf.rgate) from=4.5u to=4.99u
meas tran vout_avg avg v(out) from=4.5u to=4.99u
meas tran vcm_avg avg v(vcm) from=4.5u to=4.99u
meas tran ibuf avg i(vmeas) from=4.5u to=4.99u

* step response at the replica source
meas tran rsrc_start avg v(xbuf.rsrc) from=4.9u to=4.99u
meas tran rsrc_final avg v(xbuf.rsrc) from=9.5u to=10u
meas tran rsrc_peak max v(xbuf.rsrc) from=5u to=10u

let overshoot_pct = 100*(rsrc_peak-rsrc_final)/(rsrc_final-rsrc_start)
let amp_headroom_mv = 1000*(rgate_v-0.15)
let vout_err_mv = 1000*(vout_avg-vcm_avg)
let i_buf_ua = 1e6*ibuf
echo "overshoot_pct = $&overshoot_pct"
echo "amp_headroom_mv = $&amp_headroom_mv"
echo "vout_err_mv = $&vout_err_mv"
echo "i_buf_ua = $&i_buf_ua"
.endc

.end
