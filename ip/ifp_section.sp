* ifp_section: second-order bandpass, R1 into a grounded gyrator inductor
.subckt ifp_section vdd vss in x y vcm vbp vcn vcp trim0 trim1 trim2 trim3 trim4 trim5

* R1, 3.24 kOhm, same poly width as R_E so that Q = R1'/R_E tracks
* With the 290 Ohm driver (the buffer's output resistance) R1' is 3.53 kOhm, a little over
* 4.3 R_E, which makes up for the OTAs' output conductance and the buffer's load at x.
xr1 in x vss sky130_fd_pr__res_high_po w=2.85 l=27.16

* C1 at x
xc1 x vss trim0 trim1 trim2 trim3 trim4 trim5 ifp_capbank

* gyrator: ota1 integrates x onto y, ota2 returns -gm*y to x
xota1 vdd vss x vcm y vbp vcn vcp ifp_ota
xota2 vdd vss vcm y x vbp vcn vcp ifp_ota

* R_z, about 100 Ohm, gives the y integrator a zero whose lead (7.1 deg at 20 MHz)
* cancels the excess phase of both OTAs, 3.7 deg each at tt in ota_stab
xrz y ybank sky130_fd_pr__res_generic_po w=1.0 l=2
xc2 ybank vss trim0 trim1 trim2 trim3 trim4 trim5 ifp_capbank

* wire estimates
cwx x vss 20f
cwy y vss 20f
.ends ifp_section
