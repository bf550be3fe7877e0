# Capacitor bank: switch width

Each bit's bottom plates reach vss through one nfet_01v8 (l=0.15) with one finger per unit capacitor, so R_on times C is the same on every bit. The requirement is omega R_on C below 0.01 at 20 MHz at ss_cold, with a 1.62 V gate and the MIM at its high corner.

## What failed

The first estimate used 1.5 um a unit. At ss_cold that finger measures 574 Ohm, and with the high-corner unit of 0.146 pF omega R_on C is 0.0102.

## Fix

The finger is now 2 um (bit 5 is w=64 nf=32). Measured with 10 mV across each switch:

| Switch | R_on at ss_cold | omega R_on C at 20 MHz |
|---|---|---|
| bit 0 (w=2) | 421 Ohm | 0.0077 |
| bit 3 (w=16) | 52.3 Ohm | 0.0077 |
| bit 5 (w=64) | 13.1 Ohm | 0.0077 |

The wider switch adds drain junction in series with each off unit. This leaves about 4 fF of each off unit at the top node, which the code-0 capacitance already contains. The full-code Q at 20 MHz is 164 at ss_hot and 277 at tt.

Off switches at ff_hot (85 C) leak 0.30 nA with 0.1 V on the bit-5 drain and 1.2 nA with 0.9 V. The bottom plate of an off bit floats near vss on that junction, so this is a conductance of a few tens of nS against 0.6 mS of bit-5 susceptance at 20 MHz.
