* ifp_bias: bias lines from iref, one filtered vcm per section from vref
.subckt ifp_bias vdd vss iref vref vcm1 vcm2 vbn vbp vcn vcp

* reference diode, the unit that every NMOS sink copies
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 10 kOhm between the two pins, with the consumers' gates a filter at a few MHz
xrbn iref vbn vss sky130_fd_pr__res_high_po w=0.69 l=20

* vbp diode fed by a unit copy
* The diode sits under a unit cascode on vcp, with its gate at the cascode's drain,
* so it runs at the same vsd as every cascoded PMOS source and the copies match.
xcopyp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascp vbp vcq pdrain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodep pdrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcq: gate of the vbp diode's cascode, a narrow diode plus 10 uA in 7 kOhm
xcopyq vcq vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcq qgate vcq vss sky130_fd_pr__res_high_po w=0.35 l=6
xdiodeq qgate qgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* vcp: a vsg multiplier around a replica of the OTA's mirror device
* xmult runs at the mirror's density and length, so vdd - vcp = vsg (1 + R2/R1) follows the
* mirror's vsg over process and temperature. 1.33 vsg sets the mirror and its cascode about
* equally far past vdsat at ss_hot_lowrc. R1 takes about 1 uA of the 20 uA, so the resistor
* corner barely moves xmult's density.
xcopyc1 vcpm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopyc2 vcpm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrm1 vdd mgate vss sky130_fd_pr__res_high_po w=0.35 l=590
xrm2 mgate vcpm vss sky130_fd_pr__res_high_po w=0.35 l=195
xmult vcpm mgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.9 l=0.5 ad=1.13 as=1.13 pd=8.38 ps=8.38
* The resistors' noise reaches the cascodes' gates, and with them the filter's output, so vcp is
* filtered to vdd near 300 kHz.
xrfcp vcpm vcp vss sky130_fd_pr__res_high_po w=0.35 l=98
xcfcp vcp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* vcn replica: follower from vref, a matched diode, and about 20 uA in 6.8 kOhm
* Both lvt devices share one isolated p-well with the body at the common source, so
* their vgs cancel and vcn - vref is the resistor drop. The sink is four units (40 uA).
* The 2-unit PMOS runs at a larger vsd than the vbp diode and gives about 21.5 uA,
* which the resistor length already takes into account.
xsinkn shift vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfollow vdd vref shift shift sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmatch level level shift shift sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrcn vcn level vss sky130_fd_pr__res_high_po w=0.69 l=13.3
xsrcn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcm filters, one a section: 75.7 kOhm and 6.1 pF, still 64 kOhm and 5.4 pF at the low corner
xrcm1 vref vcm1 vss sky130_fd_pr__res_high_po w=0.35 l=75
xccm1 vcm1 vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55
xrcm2 vref vcm2 vss sky130_fd_pr__res_high_po w=0.35 l=75
xccm2 vcm2 vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* wire estimates, bias lines across the macro
cwbn vbn vss 50f
cwbp vbp vss 50f
cwcn vcn vss 50f
cwcp vcp vss 50f

.ends ifp_bias
