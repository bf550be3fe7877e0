* ifp_ota: linear OTA, flipped-voltage-follower inputs, gm = 1/R_E
.subckt ifp_ota vdd vss inp inn out vbp vcn vcp

* input side a (inp)
* 25 units of vbp, 250 uA
xpa  da  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=29 as=29 pd=106 ps=106
* Follower in its own isolated p-well with the body at its source, so that v(sa) follows the gate
* one for one instead of 1/(1+eta). w=160 holds v(sa) near 0.34 V at tt and 0.29 V at ss_cold.
* No cascode on its drain: at ff_hot the shunt's vgs leaves no room for one (see doc/notes).
xfa  da  inp sa  sa  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=46 as=46 pd=170 ps=170
* shunt, regular Vt so that v(da) keeps the follower saturated at ff_hot
* l=1 for flicker and thermal noise, at the price of a slower local loop (about 3.7 deg at 20 MHz)
xsa  sa  da  vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=44 ps=44
* output copy at 1:0.5, the two sides add to gm = 1/R_E
xma  oa  da  vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=22 ps=22
* lvt cascode at the follower's density puts v(oa) near v(sa), so the copy sees the shunt's vds
xoa  out vcn oa  vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=44 ps=44

* degeneration, 0.8 kOhm, same width and orientation as R1 so that Q tracks
xre  sa  sb  vss sky130_fd_pr__res_high_po w=2.85 l=5.76

* input side b (inn)
xpb  db  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=29 as=29 pd=106 ps=106
xfb  db  inn sb  sb  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=46 as=46 pd=170 ps=170
xsb  sb  db  vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=44 ps=44
xmb  ob  db  vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=22 ps=22
xob  pm  vcn ob  vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=44 ps=44

* output mirror, cascoded
* l=0.35 keeps the mirror pole near 2 GHz, because half the signal passes it
xpc1 pm  vcp pd1 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=53 ps=53
xpm1 pd1 pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.5 l=0.35 nf=5 ad=5.1 as=5.1 pd=20 ps=20
xpm2 pd2 pm  vdd vdd sky130_fd_pr__pfet_01v8_lvt w=17.5 l=0.35 nf=5 ad=5.1 as=5.1 pd=20 ps=20
xpc2 out vcp pd2 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=53 ps=53

.ends ifp_ota
