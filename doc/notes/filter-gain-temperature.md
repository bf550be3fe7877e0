# Filter: gain after trim against temperature

## What we saw
Once the trim bench printed the gain at f0 after trim at every temperature that it sweeps, the gain row was missed at 85 C at typical and slow transistors. The lock had judged the gain at each corner's own temperature only, and it held no corner that is hot at the top of the supply. `signoff sim signoff/ifpass.toml trim --corner C --samples 0` on the extracted section at b7054ba (the circuit of 0aa5a22) printed:

| Corner | Code | -20 C | 27 C | 85 C |
|---|---|---|---|---|
| tt (1.8 V) | 27 | -1.72 dB | -0.72 dB | +1.04 dB |
| tt_hot_1v98 (tt, 1.98 V) | 27 | -1.83 dB | -0.79 dB | +1.10 dB |
| ss_hot_1v98 (ss, 1.98 V, R and C high) | 8 | -0.94 dB | -0.06 dB | +1.53 dB |

The gain rose 2.5 to 3 dB from -20 to 85 C at every process. At 85 C it also rose about 1.3 dB from 1.62 to 1.8 V and hardly at all above that.

## Cause
After trim the lead of R_z is atan(R_z/R_E), and it has to follow the lag of the section's two OTAs at 20 MHz. The lag of ota1 in the extracted section at 20 MHz is 3.80, 4.41 and 5.40 deg at -20, 27 and 85 C at tt, so it grows by 42 % over the range (`signoff sim signoff/ifpass.toml ota_stab --corner tt --at temp=-20,27,85` at da45837; the fix left the OTA as it was). R_z was a triode nfet_01v8 on vbn (44 Ohm at tt) in series with two res_high_po (68 Ohm). DC runs of copies of the devices, biased as in the filter, gave:

| Device | -20 C | 27 C | 85 C | rise |
|---|---|---|---|---|
| triode nfet_01v8 w=297 l=0.5 on vbn | 38.8 Ohm | 43.6 Ohm | 50.0 Ohm | 29 % |
| two res_high_po w=5.73 l=1.1 in parallel | 66.7 Ohm | 67.5 Ohm | 68.8 Ohm | 3 % |
| R_E | 631.9 Ohm | 638.1 Ohm | 647.9 Ohm | 2.5 % |

So R_z/R_E rose by only 10 % over the range. Adding 10 Ohm to R_z (9 %) in a scratch copy of the extracted netlist lowered the gain at tt by 1.0 dB at all three temperatures, so the lead had to rise by about another 25 %, most of what the lag does.

## Fix
We looked for devices whose resistance rises faster with temperature. The same DC runs gave, at tt and at the resistor corners:

| Device | -20 C | 27 C | 85 C | rise | res high / low |
|---|---|---|---|---|---|
| triode nfet_01v8_lvt w=154 l=0.5 on vbn | 38.8 Ohm | 46.4 Ohm | 55.7 Ohm | 43 % | none |
| res_generic_pd w=6.4 l=2.1 | 62.0 Ohm | 65.6 Ohm | 70.9 Ohm | 14 % | +15 % / -16 % |
| res_iso_pw | | | | 45 % | +27 % / -27 % |
| res_generic_nd | | | | 16 % | +10 % / -10 % |
| R_E | | | | 2.5 % | +13 % / -14 % |

The lvt triode follows the lag with temperature. Its overdrive is the vbn diode's plus the difference of the two thresholds, a part that does not grow as mobility falls, so its resistance follows mobility more closely than the regular triode's. A triode does not follow R_E over the resistor corners, and at high R its lead falls, so the rest of R_z must follow R_E a little more than R_E itself. The p+ diffusion does that and also rises 14 %. The isolated p-well resistor would do both better, but the kit's generator draws it at least 26.5 um long, which takes 1,600 um of width for 65 Ohm. The n+ diffusion follows the resistor corners too little.

The sizes were chosen from a linear estimate of the gain against R_z/R_E, then checked by AC runs of the whole filter at the production trim's code, with R_z's devices replaced in a scratch copy of the extracted netlist of 0aa5a22. Over tt, ss with high R and C, ss with low R and C and ff with low R and C, each at -20, 27 and 85 C and at 1.62, 1.8 and 1.98 V:

| R_z | lowest | highest | tt, 27 C, 1.8 V |
|---|---|---|---|
| regular triode and res_high_po (before) | -2.52 dB (ff low, -20 C, 1.62 V) | +1.52 dB (ss high, 85 C, 1.98 V) | -0.72 dB |
| lvt triode w=148.5 and res_generic_pd w=6.25 l=2 | -2.04 dB (ss low, 85 C, 1.62 V) | +0.49 dB (ss high, 85 C, 1.98 V) | -0.77 dB |

The gain at tt, 27 C and 1.8 V is the one that the noise row divides by, so the total of R_z stays near 111 Ohm. The drawn R_z is the lvt triode w=154 l=0.5 nf=14 and one res_generic_pd w=6.4 l=2.1 whose n-well is tied to vss. With the well at vdd, .noise on the extracted netlist gave NaN for the body resistors of the triode's fingers, and the leakage of the well into R_z served no purpose, so the well sits at the DC level of both of the resistor's ends.

## After the fix
`signoff run signoff/ifpass.toml` in the work tree at da45837 gave the gain at f0 after trim:

| Corner | Code | -20 C | 27 C | 85 C |
|---|---|---|---|---|
| tt (1.8 V) | 27 | -1.21 dB | -0.76 dB | +0.27 dB |
| ss_cold and ss_hot (ss, 1.62 V, R and C high) | 7 | -0.33 dB | -0.38 dB | -0.51 dB |
| ff_hot (ff, 1.98 V, R and C low) | 56 | -1.79 dB | -1.05 dB | +0.24 dB |
| ss_hot_lowrc (ss, 1.62 V, R and C low) | 57 | -1.61 dB | -1.74 dB | -1.84 dB |
| tt_hot_1v98 (tt, 1.98 V) | 27 | -1.32 dB | -0.83 dB | +0.32 dB |
| ss_hot_1v98 (ss, 1.98 V, R and C high) | 8 | -0.69 dB | -0.36 dB | +0.48 dB |

The ten mismatch samples at tt lie within -1.50 and +0.76 dB. Against the run of the previous circuit (9fd821a, five corners) the other rows moved as follows: noise 226.2 against 225.5 uV, worst THD -45.7 against -45.2 dBc (ff_hot), THD at 200 mVpp -35.7 against -33.6 dBc, f0 of a part trimmed at 1.8 V read at 1.62 V -1.21 against -1.23 % (tt), gain before trim +10.45 against +10.68 dB at ff_hot, and the drift -3.14 against -3.20 %. The gain before trim at ss_hot is now -3.91 dB, below the -3.35 dB at ss_cold that was the lowest figure of that row before, because R_z rose there more than R_E. ota_headroom is unchanged, because the OTA is.

## What it leaves
- With ff transistors and high R and C, a crossing that the lock does not hold, the gain reaches +2.19 dB at 85 C and 1.98 V in `make crossings` at eacae11 (runs/crossings.md), against +2.95 dB before in the scratch runs. The triode's share of the lead falls as R_E rises. By the linear estimate above, a split of R_z that brings it under +1 dB there lowers the gain at tt, 27 C and 1.8 V by about 1 dB, which the noise row cannot pay.
- The kit's resistor corners move the diffusion and the poly together. Their sheets are set by different implants, so on silicon they can move apart: the diffusion at its high corner against a nominal R_E raises R_z by about 9 % and lowers the gain after trim by about 1 dB, and its low corner raises the gain by as much.
- At 85 C the gain still rises about 1.3 dB from 1.62 to 1.8 V, a loss at the gyrator nodes at the low supply. It lowers the gain where it is not at its highest, so it was left.
