# Filter: excess phase against the lead over corners

## What we saw
In the first signoff run the gain at f0 after trim was +1.16 dB at ff_hot (limit +1 dB), and the transient gain before trim (row function) was +7.0 dB at ff_hot and -4.6 dB at ss_cold. At tt both sat near -1.3 dB.

## Cause
Each OTA lags 3.2 deg (ss_cold) to 4.7 deg (ff_hot, ss_hot_lowrc) at 20 MHz, and both lags of a section add. The loop's speed is set by the shunt's gate node (about 0.34 pF of l=1 gates at 2.2 mS), and the PMOS mirror adds about 2 deg at 25 MHz to side b. Each uncancelled degree lifts a section's gain by about 1.4 dB.

A lead in series with the bank at y gives atan(w C R_z). At the filter's own f0 (w = 1/(R_E C)) that is atan(R_z/R_E), whatever the bank, while the lag at the filter's own f0 grows with f0. Before trim the passives alone move f0 from about 15 MHz (ss_hot) to 25.5 MHz (ss_hot_lowrc and ff_hot), so no lead in series with the bank can follow the lag across the passive corners. After trim f0 is 20.0 MHz everywhere, and the lead only has to follow the transistors.

## Attempts
Figures from `signoff sim signoff/ifpass.toml tran` (function, before trim) and `trim` (gain after trim) at the five locked corners, on the schematic for attempts 1 to 3b and on the extracted section for attempt 4.

| # | Change | function, dB | gain after trim, dB |
|---|---|---|---|
| 1 | R_z of res_generic_po, about 100 Ohm (first landing) | -4.6 (ss_cold) to +7.0 (ff_hot) | -1.3 (tt) to +1.16 (ff_hot) |
| 2 | R_z as a triode nfet_01v8 w=120 l=0.5 on vbn at the y bank's return, OTA unchanged | -3.69 (ss_hot) to +3.41 (ff_hot), +1.34 at ss_hot_lowrc | -3.09 (ss_hot_lowrc) to -0.94 (ss_cold) |
| 3 | faster OTA: shunts w=30 l=0.5, copies w=15 l=0.5, followers w=100, PMOS sources w=50 l=0.5, with the triode R_z (w=400 l=1) | -4.16 (ss_hot) to +0.05 (ff_hot), power 9.89 mW at tt | not run |
| 3b | as 3 with the PMOS sources back at w=100 l=1, triode R_z w=300 l=0.5 | -1.65 (ss_hot) to +6.58 (ff_hot) | -0.61 (ss_hot_lowrc) to +1.51 (ff_hot) |
| 4 | R_z as a triode nfet_01v8 w=220 l=0.5 on vbn in series with two res_high_po w=5.73 l=0.7 in parallel, OTA unchanged, extracted section | -3.85 (ss_hot) to +5.45 (ff_hot), +2.90 at ss_hot_lowrc | -1.99 (ss_hot_lowrc) to -0.44 (ff_hot) |

The triode R_z of attempt 2 is gated by vbn, the gate voltage of an nfet_01v8 at about the shunts' current density, so its resistance follows 1/gm of the shunts over process and temperature. That closed the gain row at every corner, but its lead after trim is R_z/R_E, which the triode alone makes too small where R_E is high (ss_hot, 0.58 dB too much gain and THD at -39.5 dBc on the extracted section) and too large where R_E is low (ss_hot_lowrc). Attempt 4 is kept: half of R_z is res_high_po, which follows R_E, and half is the triode. On the schematic the spread of the gain after trim fell from 2.1 dB to 1.3 dB, and on the extracted section THD at ss_hot is -40.25 dBc.

Attempt 3 shows where the speed came from. Shorter shunts and copies took the lag at 20 MHz down to 1.3 to 1.8 deg, but most of the gain was the PMOS sources at l=0.5, whose current rose to about 370 uA a side because the vbp diode is l=1. With the sources back at 250 uA (3b) the lag was 1.9 to 3.15 deg and the spread before trim was wider than in attempt 2, while the noise factor rose from 12 to 15 to 24 (ota-noise.md). Faster local loops at fixed current cost noise, and the noise row is already missed.

## Tracking of the kept lead
After trim the lead of a section is atan(R_z/R_E), and it must match the lag of its two OTAs at 20 MHz. The lead bench (`signoff sim signoff/ifpass.toml lead`, and `make crossings` for the crossed corners) builds R_z and R_E from copies of their devices, biased as in the filter. The lag is twice phase20_deg of ota_stab on the extracted section, from the same signoff run and from runs/crossings.md. The gain after trim is the trim bench's.

| Corner | R_z | R_E | lead | lag of two OTAs | gain after trim |
|---|---|---|---|---|---|
| tt | 114.1 Ohm | 799 Ohm | 8.13 deg | 7.19 deg | -1.38 dB |
| ss_cold | 113.1 Ohm | 889 Ohm | 7.26 deg | 6.10 deg | -1.63 dB |
| ss_hot | 130.2 Ohm | 931 Ohm | 7.96 deg | 8.52 deg | -1.14 dB |
| ff_hot | 116.9 Ohm | 706 Ohm | 9.40 deg | 9.47 deg | -0.44 dB |
| ss_hot_lowrc | 115.1 Ohm | 701 Ohm | 9.33 deg | 9.25 deg | -1.99 dB |
| ss, R and C low, -20 C | 98.4 Ohm | 669 Ohm | 8.37 deg | 6.67 deg | -2.68 dB |
| ff, R and C high, -20 C | 115.2 Ohm | 895 Ohm | 7.33 deg | 5.75 deg | -1.73 dB |
| ff, R and C low, 85 C, 1.62 V | 116.9 Ohm | 706 Ohm | 9.40 deg | 9.89 deg | -1.68 dB |

The lead follows the lag to within 1.2 deg at the locked corners and 1.7 deg at the crossings, against a spread of the lag itself of 3.4 and 4.1 deg. The residual is largest when cold, where the triode's share does not fall as fast as the OTAs' lag. The gain after trim also carries gm R_E, which falls to 0.93 and 0.94 at the hot corners with low R and lowers Q there.

## Output stage
Three attempts at the output stage itself are recorded in ota-output-stage.md. None reached 1.0 deg at every corner with the noise factor kept, and with every gate off da and an ideal mirror ff_hot still lags 1.5 deg.

## Status
The gain row is met. The function row is missed at ff_hot and ss_hot_lowrc, by up to 4.5 dB on the extracted section, and stays in signoff/pending with its best figure. Getting it means a lag at or under 1 deg at 25 MHz with the noise kept, which this topology did not give in three attempts. The residual is set by the passives' spread of f0 before trim, not by the transistors.
