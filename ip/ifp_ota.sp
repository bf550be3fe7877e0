* ifp_ota: linear OTA, flipped-voltage-follower inputs, gm = 1/R_E
.subckt ifp_ota vdd vss inp inn out vbn vcn vcp

* PMOS source reference
* One vbn unit (10 uA) into one PMOS unit over 31.25 times the source resistor, so xpa and xpb
* mirror it at 312 uA with 0.35 V across their own resistors. The section draws these three.
xnr  pg  vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr  pg  pg  qr  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrr  qr  vdd vss sky130_fd_pr__res_high_po w=0.35 l=34.25

* input side a (inp)
* 1.12 kOhm under the source, gm R near 3, divides the source's noise current by about 4 and
* raises the output resistance at da. The resistor sits in an n-well of its own at vdd.
xpa  da  pg  qa  vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=1 nf=10 ad=36.3 as=36.3 pd=133 ps=133
xrsa qa  vdd vdd sky130_fd_pr__res_high_po w=1.41 l=3.66
* Follower in its own isolated p-well with the body at its source, so that v(sa) follows the gate
* one for one instead of 1/(1+eta). w=200 holds v(sa) near 0.34 V at tt and 0.29 V at ss_cold.
* No cascode on its drain: at ff_hot the shunt's vgs leaves no room for one (see doc/notes).
xfa  da  inp sa  sa  sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=16 ad=57.5 as=57.5 pd=213 ps=213
* shunt, regular Vt so that v(da) keeps the follower saturated at ff_hot
* l=1 for flicker and thermal noise, at the price of a slower local loop (about 3.7 deg at 20 MHz)
xsa  sa  da  vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=14.5 as=14.5 pd=55 ps=55
* output copy at 1:0.5, the two sides add to gm = 1/R_E
xma  oa  da  vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=2 ad=7.25 as=7.25 pd=27.5 ps=27.5
* Copy cascode driven from the input, body at its source in an isolated p-well like the follower,
* so v(oa) follows v(sa) and the copy's vds moves with the shunt's. This takes 6 to 13 dB off HD2.
* w=150 l=0.35 trades HD2 against the lag it adds, which R_z in the section pays for.
xoa  out inp oa  oa  sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35 nf=12 ad=43.5 as=43.5 pd=160 ps=160
* Start-up: with inp low the cascode is off, the copy cannot sink and the gyrator latches with x
* low and y high. da then rises towards vdd and this device sinks from out. Its source is on vss
* because with it on oa the operating point did not converge at ss_cold. In normal operation it
* carries about 1 uA beside the cascode's 150 uA.
xsta out da  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* degeneration R_E, 0.64 kOhm in three short segments drawn by the section
* The contact heads carry no temperature coefficient in the kit's model, so short segments lower
* R_E's coefficient. R1 is twelve of the same segment, so Q = R1'/R_E tracks.
xre1 sa  re1 vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xre2 re1 re2 vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xre3 re2 sb  vss sky130_fd_pr__res_high_po w=2.85 l=0.61

* input side b (inn)
xpb  db  pg  qb  vdd sky130_fd_pr__pfet_01v8_lvt w=125 l=1 nf=10 ad=36.3 as=36.3 pd=133 ps=133
xrsb qb  vdd vdd sky130_fd_pr__res_high_po w=1.41 l=3.66
xfb  db  inn sb  sb  sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=16 ad=57.5 as=57.5 pd=213 ps=213
xsb  sb  db  vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=4 ad=14.5 as=14.5 pd=55 ps=55
xmb  ob  db  vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=2 ad=7.25 as=7.25 pd=27.5 ps=27.5
xob  pm  inn ob  ob  sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35 nf=12 ad=43.5 as=43.5 pd=160 ps=160
xstb pm  db  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output mirror, cascoded
* l=0.35 keeps the mirror pole near 2 GHz, because half the signal passes it
xpc1 pm  vcp pd1 vdd sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.5 nf=5 ad=18.1 as=18.1 pd=66 ps=66
xpm1 pd1 pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.9 l=0.35 nf=5 ad=6.4 as=6.4 pd=25 ps=25
xpm2 pd2 pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21.9 l=0.35 nf=5 ad=6.4 as=6.4 pd=25 ps=25
xpc2 out vcp pd2 vdd sky130_fd_pr__pfet_01v8_lvt w=62.5 l=0.5 nf=5 ad=18.1 as=18.1 pd=66 ps=66

.ends ifp_ota
