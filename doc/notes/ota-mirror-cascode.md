# OTA: the mirror's cascodes in saturation

## What we saw
The OTA's output mirror is a low-voltage cascode: xpm1 and xpm2 have their gates on pm, the drain of the input cascode xpc1, and both cascodes sit on vcp. vcp came from the bias block's narrow diode (l=1) with 7 kOhm under it, which does not follow the mirror's l=0.35 devices. Once ota_op judged the mirror and its cascodes, with the output swinging 50 mV either side of vcm as node y does, xpc1 was in triode at four of the five corners (`signoff sim signoff/ifpass.toml ota_op --corner C --samples 0` at f888ec9 with the bench of 1523943):

| Corner | xsa | xma | xpm1 | xpm2 | xpc1 | xpc2 |
|---|---|---|---|---|---|---|
| tt | 76.0 | 86.6 | 133.4 | 149.2 | -95.6 | 168.5 |
| ss_cold | 64.7 | 71.2 | 175.9 | 167.5 | 135.1 | 70.2 |
| ss_hot | 54.4 | 66.6 | 151.4 | 149.8 | -155.5 | -78.8 |
| ff_hot | 85.5 | 100.1 | 10.1 | 100.4 | -335.3 | 257.2 |
| ss_hot_lowrc | 46.5 | 55.8 | 126.5 | 121.9 | -153.2 | -65.3 |

Figures are vds beyond vdsat in mV, the least over the sweep. With xpc1 in triode the two mirror devices run at unequal vsd, so the mirror's ratio, gm R_E and the output current at the operating point move with vdd and temperature (18.1 uA at ff_hot).

## Cause
With its gate on pm, the mirror device must have vsg_m = vsd_m + vsd_c. Keeping both 50 mV past vdsat needs vsg_m - vdsat_m - vdsat_c of at least 100 mV, plus what the input's 26 % current swing takes. The lvt device at l=0.35 has vth near 0.35 V at tt and 0.12 V at ff_hot, where vsg_m - vdsat_m is only 0.14 V.

## What was tried
A small deck (a mirror pair with its cascodes, 114, 152 and 190 uA in, the output at 0.85, 0.9 and 0.95 V) swept an ideal vcp and printed the best least margin of the four devices and the vcp that gave it. It ran with signoff's ngspice settings, because without them the mirror devices' margins read 12 mV higher.

| Mirror | Cascodes | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| w=21.9 l=0.35 | w=62.5 l=0.5 (as before) | 18 | 106 | -6 | -132 |
| w=21.9 l=0.35 | w=200 l=0.35 | 74 | 115 | 51 | -61 |
| w=21.9 l=0.35 | w=300 l=0.35 | 83 | 156 | 63 | -52 |
| w=31.3 l=0.5 | w=200 l=0.35 | 123 | 156 | 91 | -12 |
| w=62.6 l=1 | w=200 l=0.35 | 152 | 156 | 100 | 30 |

A wide cascode near weak inversion helps at every corner. A longer mirror raises its vth and helps most, but it also adds gate capacitance on pm, and half the signal passes that node. At ff_hot not even l=1 (eight times the gate area) gives 50 mV with an ideal vcp.

Then vcp itself. A replica of the mirror device with a resistor drop under it follows the resistor's corner, which pulls the wrong way at ss_hot_lowrc. A vsg multiplier does better: a replica of the mirror device (same length, same density) with R1 from gate to source and R2 from gate to drain gives vdd - vcp = vsg (1 + R2/R1), a ratio of resistors. The best vcp of the table's fourth row sits at about 1.3 times the mirror's vsg at tt, ss_cold and ss_hot, and the multiplier is set to 1.33.

We tried the shunts and copies at l=0.8 for their vdsat. It gave the shunts 25 mV and took 0.6 deg of lag off, but the copies' flicker raised the noise at tt on the schematic from 242.5 to 261.9 uV, so it was dropped. Wider followers (w=300 instead of 200) lift v(sa) by about 20 mV instead, at 0.25 deg more lag and no cost in noise.

## The attempt
- xpc1 and xpc2 at w=200 l=0.35 (eight 25 um fingers).
- xpm1 and xpm2 at w=31.3 l=0.5.
- vcp from a vsg multiplier in ifp_bias: xmult (w=3.9 l=0.5 at 19 uA, the mirror's density), R1 and R2 of res_high_po at 590 and 195 um, two vbn units, and a 100 kOhm and 3.2 pF filter to vdd. The old diode kept biasing only the vbp diode's cascode.
- xfa and xfb at w=300, for the shunts.
- R_z's poly half from 1.1 to 1.45 um, for the 0.2 deg the longer mirror adds.

It was drawn (the section signed off with PASS at 53,129 um2) and run on the extracted section at cd9cab3, one bench and one corner at a time with `signoff sim signoff/ifpass.toml BENCH --corner C --samples 0`.

ota_op, and `signoff sim crossings/ifpass_crossings.toml ota_op` for the crossed corners:

| Corner | xsa | xma | xpm1 | xpm2 | xpc1 | xpc2 | least |
|---|---|---|---|---|---|---|---|
| tt | 97.4 | 87.6 | 117.4 | 125.2 | 129.2 | 300.6 | 87.6 |
| ss_cold | 84.0 | 72.1 | 193.2 | 176.6 | 288.5 | 149.3 | 72.1 |
| ss_hot | 78.6 | 68.0 | 104.8 | 97.1 | 105.6 | 104.3 | 68.0 |
| ff_hot | 109.6 | 101.2 | 19.9 | 56.0 | -48.0 | 447.0 | -48.0 |
| ss_hot_lowrc | 70.9 | 57.4 | 88.7 | 80.1 | 96.1 | 105.8 | 57.4 |
| ss, R and C low, -20 C | 77.8 | 63.5 | 179.1 | 161.9 | 281.2 | 150.8 | 63.5 |
| ff, R and C high, -20 C | 121.2 | 114.5 | 134.5 | 156.8 | 141.4 | 494.0 | 114.5 |
| ff, R and C low, 85 C, 1.62 V | 115.7 | 106.9 | 22.8 | 30.0 | -52.4 | 102.3 | -52.4 |

Every other device kept more than 100 mV. ota_stab before (signoff run at 62ac46b) and with the attempt:

| Corner | gm R_E before | gm R_E after | output current at the operating point, before / after |
|---|---|---|---|
| tt | 0.961 | 0.960 | 3.09 / 1.22 uA |
| ss_cold | 0.964 | 0.955 | -0.38 / -0.77 uA |
| ss_hot | 0.946 | 0.946 | 2.07 / 0.04 uA |
| ff_hot | 0.951 | 0.960 | 18.1 / 4.83 uA |
| ss_hot_lowrc | 0.942 | 0.941 | 1.82 / 0.02 uA |

Noise at tt fell to 219.2 uV, THD at ff_hot to -48.7 dBc and the drift to -2.1 % worst, and the start-up rows held at ss_cold and ff_hot. The gain after trim did not hold:

| R_z (nfet width, poly length) | ss_hot | ss_cold | tt | ff_hot | ss_hot_lowrc | noise at tt |
|---|---|---|---|---|---|---|
| before the attempt, 297 um, 1.1 um (62ac46b) | +0.44 | -0.58 | -0.72 | +0.73 | -0.95 | 225.5 uV |
| 297 um, 1.45 um | +3.12 | +0.70 | -0.08 | -0.10 | +0.91 | 219.2 uV |
| 297 um, 1.9 um | +1.35 | | -1.37 | -1.46 | | |
| 297 um, 2.2 um | +0.45 | -1.57 | -2.18 | -2.31 | -1.34 | 254.4 uV |
| 200 um, 1.45 um | +0.60 | -1.09 | -2.10 | -2.84 | -1.85 | |
| 150 um, 1.1 um | -0.45 | -1.68 | -3.09 | -4.56 | -3.44 | |

Gains are in dB, from the trim bench (limits -4 and +1 dB); noise is input-referred (limit 250 uV). With xpc2 in triode at ss_hot and ss_hot_lowrc, the OTAs' output conductance had been a loss that held the filter's Q down at the hot, slow corners. Saturated, it no longer does, and the gain after trim spreads over 2.6 to 3.2 dB from ss_hot to tt whatever R_z's length or its nfet's share. Bringing ss_hot under +1 dB puts tt near -2 dB, and the noise row, which divides by the gain at tt, goes over 250 uV. No point met both.

## Status
The attempt was not kept: ip/ifp_ota.sp, ip/ifp_bias.sp, ip/ifp_section.sp and the layout are those of f888ec9, and ota_op keeps judging every saturated device, the mirror and its cascodes included, with the output swinging. ota_headroom stands in signoff/pending with the figures of the first table. With the degenerated PMOS sources (doc/notes/ota-source-degeneration.md), the shunts and copies at l=0.8 and this attempt, three recorded attempts show the row out of reach in this topology. Keeping the cascodes saturated at the hot corners first needs an OTA that lags about 0.5 deg less at 85 C than at 27 C, or a loss that tracks it.
