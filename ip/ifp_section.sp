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

* R_z is a triode nfet_01v8_lvt in series with a p+ diffusion resistor, from the bank's return to vss.
* The OTAs' lag at 20 MHz grows by about 40 % from -20 to 85 C, and after trim the lead is
* atan(R_z/R_E), so R_z must rise with temperature that much faster than R_E. The lvt triode on vbn
* rises 43 % and the diffusion 14 %, where a regular triode rises 29 % and R_E 2.5 %. The
* diffusion also follows R_E over the resistor corners, a little more than R_E itself, which makes
* up for the triode that does not. About 111 Ohm at tt, 46 Ohm of it the triode. The gain after
* trim then lies within -1.84 and +0.48 dB over the seven locked corners at -20, 27 and 85 C, where
* the regular triode with res_high_po reached +1.53 dB at 85 C and 1.98 V.
xrz zmid vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=154 l=0.5 nf=14 ad=44.7 as=44.7 pd=168 ps=168
* Its n-well is tied to vss, the DC level of both its ends, so that no junction leaks into R_z.
xrzd ybot zmid vss sky130_fd_pr__res_generic_pd w=6.4 l=2.1

.ends ifp_section
