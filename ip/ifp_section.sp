* ifp_section: second-order bandpass, R1 into a grounded gyrator inductor
.subckt ifp_section vdd vss in x y vcm vbn vbp vcn vcp trim0 trim1 trim2 trim3 trim4 trim5

* R1, 3.24 kOhm, same poly width as R_E so that Q = R1'/R_E tracks
* With the 290 Ohm driver (the buffer's output resistance) R1' is 3.53 kOhm, a little over
* 4.3 R_E, which makes up for the OTAs' output conductance and the buffer's load at x.
xr1 in x vss sky130_fd_pr__res_high_po w=2.85 l=27.16

* C1 at x
xc1 x vss vss trim0 trim1 trim2 trim3 trim4 trim5 ifp_capbank

* gyrator: ota1 integrates x onto y, ota2 returns -gm*y to x
xota1 vdd vss x vcm y vbp vcn vcp ifp_ota
xota2 vdd vss vcm y x vbp vcn vcp ifp_ota

* bank at y, returned through the lead R_z
xc2 y ybot vss trim0 trim1 trim2 trim3 trim4 trim5 ifp_capbank

* R_z is a triode nfet_01v8 from the bank's return to vss, gated by vbn, the gate voltage of
* an nfet_01v8 at about the shunts' current density. Its resistance follows 1/gm of the shunts,
* and so the OTAs' excess phase, over process and temperature. Its zero cancels the lag of both OTAs.
* w=120 puts the gain after trim near -1.5 dB at tt. A wider device raises the gain, and HD2 with the
* larger swing at x, so the THD margin at ss_hot sets the upper end.
xrz ybot vbn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=20 ad=34.8 as=34.8 pd=140 ps=140

.ends ifp_section
