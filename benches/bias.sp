* bias: ifp_bias lines after a 1 us supply ramp
.include ../ip/ifp_bias.sp

* supply and references, ramped together
vsupply vdd 0 pwl(0 0 1u {vdd})
iiref vdd iref pwl(0 0 1u 10u)
vrefsrc refsrc 0 pwl(0 0 1u 0.9)
rref refsrc vref 1k

xbias vdd 0 iref vref vcm1 vcm2 vbn vbp vcn vcp ifp_bias

* consumer gate loads, estimated
cloadbn vbn 0 2p
cloadbp vbp 0 2p
cloadcn vcn 0 4p
cloadcp vcp 0 2p

* test stack: unit PMOS source under a unit cascode, drain held at 0.9 V
vhold hold 0 0.9
xlow stack vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc hold vcp stack vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(vdd) v(vbn) v(vbp) v(vcn) v(vcp) v(vref) v(vcm1) v(stack) i(vsupply) i(vhold)
save @m.xlow.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat]
tran 2n 12u

* settled values over the last microsecond
meas tran vdd_end avg v(vdd) from=11u to=12u
meas tran vbn_end avg v(vbn) from=11u to=12u
meas tran vbp_end avg v(vbp) from=11u to=12u
meas tran vcn_end avg v(vcn) from=11u to=12u
meas tran vcp_end avg v(vcp) from=11u to=12u
meas tran vref_end avg v(vref) from=11u to=12u
meas tran vcm1_end avg v(vcm1) from=11u to=12u
meas tran stack_end avg v(stack) from=11u to=12u
meas tran i_supply avg i(vsupply) from=11u to=12u
meas tran i_stack avg i(vhold) from=11u to=12u
meas tran vdsat_low avg @m.xlow.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=11u to=12u
meas tran vdsat_casc avg @m.xcasc.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=11u to=12u

let vbp_from_vdd = vdd_end - vbp_end
let vcn_minus_vref_mv = (vcn_end - vref_end)*1e3
let vcp_from_vdd = vdd_end - vcp_end
* the stack's own 10 uA comes from vdd as well, so it is taken out
let i_vdd_ua = (-i_supply + i_stack)*1e6
let vcm1_err_mv = (vcm1_end - 0.9)*1e3
let casc_margin_mv = (vdd_end - stack_end - abs(vdsat_low))*1e3
let casc_top_margin_mv = (stack_end - 0.9 - abs(vdsat_casc))*1e3

* vcn settling: last time outside 1 mV of its final value, from the end of the ramp
* vref itself lags by the vcm filters' charge through the 1k source, so the shift is timed too.
let outside = abs(v(vcn) - vcn_end) gt 1e-3
let vcn_settle_us = (vecmax(time*outside) - 1e-6)*1e6
let shift_outside = abs(v(vcn) - v(vref) - vcn_end + vref_end) gt 1e-3
let vcn_shift_settle_us = (vecmax(time*shift_outside) - 1e-6)*1e6
let vref_outside = abs(v(vref) - vref_end) gt 1e-3
let vref_settle_us = (vecmax(time*vref_outside) - 1e-6)*1e6

echo "vbn = $&vbn_end"
print vbp_from_vdd vcn_minus_vref_mv vcp_from_vdd i_vdd_ua vcm1_err_mv
print casc_margin_mv casc_top_margin_mv vcn_settle_us vcn_shift_settle_us vref_settle_us
.endc

.end
