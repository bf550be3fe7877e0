lead: R_z of the section against R_E, from copies of their devices biased as in the filter
.include ../ip/ifp_bias.sp

.param vdd=1.8

* supply and bias
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
iref vdd iref 10u
xbias vdd 0 iref vref vcm1 vcm2 vbn vbp vcn vcp ifp_bias

* The devices of xrz and xrzd in ip/ifp_section.sp and of R_E (xre1 to xre3) in ip/ifp_ota.sp,
* each driven by 10 mV from a source that reads its current. The triode sits at vds = 0 in the
* filter.
vz zin 0 0
xrzd zin zmid 0 sky130_fd_pr__res_generic_pd w=6.4 l=2.1
xrz zmid vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=154 l=0.5 nf=14 ad=44.7 as=44.7 pd=168 ps=168
vre rein 0 0
xre1 rein re1 0 sky130_fd_pr__res_high_po w=2.85 l=0.61
xre2 re1 re2 0 sky130_fd_pr__res_high_po w=2.85 l=0.61
xre3 re2 0 0 sky130_fd_pr__res_high_po w=2.85 l=0.61

.control
set num_threads=1
op
dc vz 0 0.01 0.01
let rz_ohm = 0.01/(-i(vz)[1])
dc vre 0 0.01 0.01
let re_ohm = 0.01/(-i(vre)[1])
let rz_ohm = dc1.rz_ohm
let lead_deg = 180/pi*atan(rz_ohm/re_ohm)
print rz_ohm re_ohm lead_deg
.endc
.end
