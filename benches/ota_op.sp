ota_op: headroom of every saturated OTA device over a 100 mVpp input and a 100 mVpp output swing
.include ../ip/ifp_ota.sp
.include ../ip/ifp_bias.sp

.param vdd=1.8

* supply and bias
vdd vdd 0 {vdd}
vrefsrc refsrc 0 0.9
rref refsrc vref 1k
iref vdd iref 10u
xbias vdd 0 iref vref vcm1 vcm2 vbn vbp vcn vcp ifp_bias
vcm vcm 0 0.9

* The schematic OTA, because the drawn one's devices are renumbered in its extraction and
* their vdsat cannot be probed. Wire loads do not move a DC operating point.
vstep drive vcm dc 0
rdrive drive inp 50
xdut vdd 0 inp vcm out vbn vcn vcp ifp_ota
vout out vcm 0

.control
set num_threads=1
op
* vds beyond vdsat of each saturated device over the 100 mVpp input, with the output swinging
* +-50 mV about vcm as node y does. Device parameters must be saved before the sweep, or ngspice
* keeps only their last point.
save vstep#branch @m.xdut.xfa.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xfa.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xfb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xfb.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xsa.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsa.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xsb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xsb.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xma.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xma.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xoa.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xoa.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xob.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xob.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xpa.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpa.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xpm1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpm1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xpm2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpm2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xpc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
dc vstep -0.05 0.05 0.01 vout -0.05 0.05 0.05
let sweep_points = length(@m.xdut.xfa.msky130_fd_pr__nfet_01v8_lvt[vds])
print sweep_points
* every device's margin is printed under one name, and the row holds each of them
let headroom_mv = 1000*vecmin(@m.xdut.xfa.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xfa.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo xfa
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xfb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xfb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo xfb
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xsa.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsa.msky130_fd_pr__nfet_01v8[vdsat])
echo xsa
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xsb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsb.msky130_fd_pr__nfet_01v8[vdsat])
echo xsb
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xma.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xma.msky130_fd_pr__nfet_01v8[vdsat])
echo xma
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmb.msky130_fd_pr__nfet_01v8[vdsat])
echo xmb
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xoa.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xoa.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo xoa
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xob.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xob.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo xob
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xpa.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xpa
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xpb
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xpm1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xpm1
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xpm2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xpm2
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xpc1.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xpc1
print headroom_mv
let headroom_mv = 1000*vecmin(@m.xdut.xpc2.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo xpc2
print headroom_mv

.endc
.end
