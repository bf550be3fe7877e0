* stand-in filter whose output never reaches 0.9 V
.subckt ifpass vdd vss vin vout vref iref trim0 trim1 trim2 trim3 trim4 trim5
riref iref vss 1k
bsupply vdd vss i = 1m*v(vdd)/1.8*(1 + 0.1*(time > 1n))
bvcm1 vcm1 vss v = v(vref)
bvcm2 vcm2 vss v = v(vref)
bx1 x1 vss v = v(vref) + 0.02
by1 y1 vss v = v(vref) - 0.03
bx2 x2 vss v = v(vref) + 0.01
by2 y2 vss v = v(vref) - 0.04
bout vout vss v = 0.5 + 0.5*(v(vin) - 0.9)
.ends ifpass
