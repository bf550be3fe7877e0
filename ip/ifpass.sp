* ifpass: 20.0 MHz fourth-order gm-C bandpass, two sections with buffers
.subckt ifpass vdd vss vin vout vref iref trim0 trim1 trim2 trim3 trim4 trim5

* bias
xbias vdd vss iref vref vcm1 vcm2 vbn vbp vcn vcp ifp_bias

* section 1
xsec1 vdd vss vin x1 y1 vcm1 vbn vbp vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 ifp_section
xbuf1 vdd vss x1 b1 vcm1 vbp ifp_buf

* section 2
xsec2 vdd vss b1 x2 y2 vcm2 vbn vbp vcn vcp trim0 trim1 trim2 trim3 trim4 trim5 ifp_section
xbuf2 vdd vss x2 vout vcm2 vbp ifp_buf

* wire estimates
cwb1 b1 vss 20f
cwo vout vss 20f
.ends ifpass
