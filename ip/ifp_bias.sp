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
xcascp vbp vcp pdrain vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodep pdrain vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcp: a narrow diode plus 10 uA in 7 kOhm
* w=0.7 lifts vsg by about 1.4 Vov, so the lower PMOS's vsd follows its Vdsat over
* temperature, and the resistor adds the 50 mV margin and the cascode's body effect.
* A longer resistor trades the lower device's margin at ff_hot for the cascode's at ss_hot.
xcopyc vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrcp pgate vcp vss sky130_fd_pr__res_high_po w=0.35 l=6
xdiodec pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98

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
