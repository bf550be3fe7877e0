* ifp_section: second-order bandpass, R1 into a grounded gyrator inductor
.subckt ifp_section vdd vss in x y vcm vbn vbp vcn vcp trim0 trim1 trim2 trim3 trim4 trim5

* The gyrator runs at about 12.5 pF a node and R_E = 0.64 kOhm, 1.25 times the capacitance at
* 1/1.25 of R_E, because kT/C sets the white noise. Every OTA width and current scales with gm,
* so the OTA's lag and noise factor stay as they were at 10 pF.

* R1, 2.55 kOhm as twelve segments of R_E's segment, so that Q = R1'/R_E tracks with temperature
* With the 290 Ohm driver (the buffer's output resistance) R1' is 2.84 kOhm, a little over
* 4.3 R_E, which makes up for the OTAs' output conductance and the buffer's load at x.
xr1a in  r1a vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1b r1a r1b vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1c r1b r1c vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1d r1c r1d vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1e r1d r1e vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1f r1e r1f vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1g r1f r1g vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1h r1g r1h vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1i r1h r1i vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1j r1i r1j vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1k r1j r1k vss sky130_fd_pr__res_high_po w=2.85 l=0.61
xr1l r1k x   vss sky130_fd_pr__res_high_po w=2.85 l=0.61

* C1 at x
xc1 x vss vss trim0 trim1 trim2 trim3 trim4 trim5 ifp_capbank

* gyrator: ota1 integrates x onto y, ota2 returns -gm*y to x
* y is a port only so that ota_stab can hold it at vcm and judge the drawn ota1.
xota1 vdd vss x vcm y vbn vcn vcp ifp_ota
xota2 vdd vss vcm y x vbn vcn vcp ifp_ota

* bank at y, returned through the lead R_z
xc2 y ybot vss trim0 trim1 trim2 trim3 trim4 trim5 ifp_capbank

* R_z is a triode nfet_01v8 in series with two res_high_po in parallel, from the bank's return to vss.
* The nfet is gated by vbn, the gate voltage of an nfet_01v8 at about the shunts' current density, so
* its half of R_z follows 1/gm of the shunts over process and temperature. The poly half follows
* R_E, because after trim the lead is atan(R_z/R_E). Together they hold the gain after trim within
* 1.3 dB over the corners, where the nfet alone spreads it over 2.1 dB. About 110 Ohm at tt,
* about 45 Ohm of it the nfet. The poly half is long enough to pay for the lag of the driven copy
* cascodes in the OTA, and longer would push the fast corners' trim code past 59.
xrz zmid vbn vss vss sky130_fd_pr__nfet_01v8 w=297 l=0.5 nf=27 ad=86.1 as=86.1 pd=324 ps=324
xrzp1 ybot zmid vss sky130_fd_pr__res_high_po w=5.73 l=1.1
xrzp2 ybot zmid vss sky130_fd_pr__res_high_po w=5.73 l=1.1

.ends ifp_section
