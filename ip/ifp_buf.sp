* ifp_buf: PMOS source follower, output level held at vcm by a replica loop
.subckt ifp_buf vdd vss in out vcm vbp

* vbp filter
* Roughly 537k with the 5.1 pF plate and 1.2 pF of gates, a corner near 50 kHz (under 70 kHz with res
* and cap low). Bias-line noise reaches out unattenuated, so the filter sits inside the buffer.
xrbp vbp pbias vss sky130_fd_pr__res_high_po w=0.35 l=538
xcbp pbias vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* output follower
* W/L sets the gate between 0.18 V (ss_cold) and 0.52 V (ff_hot) at 300 uA. L=0.7 is the longest that
* keeps ss_cold above 0.15 V, and its gds (gm/gds about 38) costs most of the 0.6 dB of loss.
xmf vss gate out out sky130_fd_pr__pfet_01v8_lvt w=400 l=0.7 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
xms out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
* wire estimate
cwo out vss 20f

* gate coupling and bias
* 3.9 pF against about 65 fF at the gate loses 0.13 dB. 120k keeps the real part seen from in positive
* at every corner, because the follower's capacitive load alone gives it a negative part near -6 uS.
xcc gate in sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xrb rgate gate vss sky130_fd_pr__res_high_po w=0.35 l=119.4
* wire estimate
cwg gate vss 10f

* replica, one tenth of the follower and its source
xmrf vss rgate rsrc rsrc sky130_fd_pr__pfet_01v8_lvt w=40 l=0.7 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmrs rsrc pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* level-hold amplifier, first stage
* The pair's wells sit on the tail to win back its body effect, because at ss_cold and 1.62 V the tail
* is left under 0.1 V. rsrc drives the diode side, so the loop's sign comes out through the second stage.
xmt tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa da rsrc tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmpb o1 vcm tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmna da da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb o1 da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* second stage
* Twice the mirror device at twice its current, so o1 rests at the diode voltage.
* It stays saturated down to 0.15 V at the output, the lowest gate level the follower needs.
xm2n rgate o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xm2p rgate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation with nulling resistor
xrz o1 mz vss sky130_fd_pr__res_high_po w=0.35 l=10
xcm mz rgate sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends ifp_buf
