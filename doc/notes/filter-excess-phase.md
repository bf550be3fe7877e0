# Filter: excess phase against the lead over corners

## What we saw
In the first signoff run the gain at f0 after trim was +1.16 dB at ff_hot (limit +1 dB), and the transient gain before trim (row function) was +7.0 dB at ff_hot and -4.6 dB at ss_cold. At tt both sat near -1.3 dB.

## Cause
Each OTA lags 3.2 deg (ss_cold) to 4.7 deg (ff_hot, ss_hot_lowrc) at 20 MHz, and both lags of a section add. The loop's speed is set by the shunt's gate node (about 0.34 pF of l=1 gates at 2.2 mS), and the PMOS mirror adds about 2 deg at 25 MHz to side b. Each uncancelled degree lifts a section's gain by about 1.4 dB.

A lead in series with the bank at y gives atan(w C R_z). At the filter's own f0 (w = 1/(R_E C)) that is atan(R_z/R_E), whatever the bank, while the lag at the filter's own f0 grows with f0. Before trim the passives alone move f0 from about 15 MHz (ss_hot) to 25.5 MHz (ss_hot_lowrc and ff_hot), so no lead in series with the bank can follow the lag across the passive corners. After trim f0 is 20.0 MHz everywhere, and the lead only has to follow the transistors.

## Attempts
Figures from `signoff sim signoff/ifpass.toml tran` (function, before trim) and `trim` (gain after trim) at the five locked corners, on the schematic for attempts 1 to 3b and 5, and on the extracted section for attempt 4. Attempt 5 has a section of its own below.

| # | Change | function, dB | gain after trim, dB |
|---|---|---|---|
| 1 | R_z of res_generic_po, about 100 Ohm (first landing) | -4.6 (ss_cold) to +7.0 (ff_hot) | -1.3 (tt) to +1.16 (ff_hot) |
| 2 | R_z as a triode nfet_01v8 w=120 l=0.5 on vbn at the y bank's return, OTA unchanged | -3.69 (ss_hot) to +3.41 (ff_hot), +1.34 at ss_hot_lowrc | -3.09 (ss_hot_lowrc) to -0.94 (ss_cold) |
| 3 | faster OTA: shunts w=30 l=0.5, copies w=15 l=0.5, followers w=100, PMOS sources w=50 l=0.5, with the triode R_z (w=400 l=1) | -4.16 (ss_hot) to +0.05 (ff_hot), power 9.89 mW at tt | not run |
| 3b | as 3 with the PMOS sources back at w=100 l=1, triode R_z w=300 l=0.5 | -1.65 (ss_hot) to +6.58 (ff_hot) | -0.61 (ss_hot_lowrc) to +1.51 (ff_hot) |
| 4 | R_z as a triode nfet_01v8 w=220 l=0.5 on vbn in series with two res_high_po w=5.73 l=0.7 in parallel, OTA unchanged, extracted section | -3.85 (ss_hot) to +5.45 (ff_hot), +2.90 at ss_hot_lowrc | -1.99 (ss_hot_lowrc) to -0.44 (ff_hot) |
| 5 | on the scaled gyrator with degenerated PMOS sources and driven copy cascodes: shunts w=25 l=0.5, copies w=12.5 l=0.5 at today's current, R_z all triode (nfet_01v8 w=152 l=0.5 nf=14 on vbn, no poly half) | -4.16 (ss_hot) to +1.19 (ff_hot), noise 292.5 uV at tt | not run |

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

## Attempt 5: shorter shunts and copies with an all-triode R_z
This attempt puts the faster local loop of attempt 3 on the present OTA (the gyrator scaled by 1.25, PMOS sources degenerated by 1.12 kOhm, copy cascodes driven from the inputs) and makes all of R_z the triode, so that the lead before trim follows 1/R_E as the lag at the filter's own f0 does. It was not kept, and ip/ is unchanged.

### What was changed
Only these lines differ from ip/ifp_ota.sp and ip/ifp_section.sp at f888ec9. Every other device keeps its size, the PMOS sources still run at 312 uA (w=125 l=1 over res_high_po w=1.41 l=3.66), and xrzp1 and xrzp2 are removed.

```
xsa  sa  da  vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=4 ad=7.25 as=7.25 pd=27.5 ps=27.5
xma  oa  da  vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=2 ad=3.63 as=3.63 pd=13.75 ps=13.75
xsb  sb  db  vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=4 ad=7.25 as=7.25 pd=27.5 ps=27.5
xmb  ob  db  vss vss sky130_fd_pr__nfet_01v8 w=12.5 l=0.5 nf=2 ad=3.63 as=3.63 pd=13.75 ps=13.75
xrz ybot vbn vss vss sky130_fd_pr__nfet_01v8 w=152 l=0.5 nf=14 ad=44.1 as=44.1 pd=166 ps=166
```

The shunts and copies keep today's W/L and current, so their vdsat stays near today's (the headroom even rose, by 10 to 14 mV), and their gate area on da falls to a quarter. The width of R_z was chosen last, to balance the two ends of the function row (ff_hot high, ss_hot low).

### Figures
Both designs were run on the schematic, from a scratch configuration that is signoff/ifpass.toml without the section's layout key (the netlists/ folder of every run lists ifp_section.schematic.spice). One bench at one corner a run, for example `signoff sim build/function.toml tran --corner ff_hot --samples 0 --out build/fn_ff_hot_tran`, and likewise ota_stab and ota_op at the five corners and noise at tt. The present design was run at commit f888ec9, and the attempt at f888ec9-dirty with the lines above in ip/. ota_op simulates the schematic OTA in any configuration.

Present design:

| Corner | function, dB | f0 before trim | phase20 / phase25, deg | gm R_E | xi | headroom, mV | overshoot |
|---|---|---|---|---|---|---|---|
| tt | -1.30 | +4.19 % | -4.32 / -5.39 | 0.961 | 10.15 | 76.0 | 0.00 % |
| ss_cold | -3.98 | -16.91 % | -3.89 / -4.86 | 0.964 | 11.49 | 64.7 | 0.01 % |
| ss_hot | -3.72 | -20.68 % | -5.20 / -6.50 | 0.945 | 9.86 | 54.4 | 0.00 % |
| ff_hot | +9.85 | +33.63 % | -5.49 / -6.87 | 0.951 | 8.98 | 85.5 | 0.05 % |
| ss_hot_lowrc | +6.82 | +32.68 % | -5.44 / -6.79 | 0.942 | 8.32 | 46.5 | 0.00 % |

Attempt 5:

| Corner | function, dB | f0 before trim | phase20 / phase25, deg | gm R_E | xi | headroom, mV | overshoot |
|---|---|---|---|---|---|---|---|
| tt | -2.45 | +3.75 % | -2.86 / -3.57 | 0.960 | 12.65 | 90.4 | 1.10 % |
| ss_cold | -3.20 | -17.51 % | -2.54 / -3.18 | 0.960 | 14.90 | 77.9 | 1.80 % |
| ss_hot | -4.16 | -21.38 % | -3.58 / -4.46 | 0.940 | 11.25 | 64.1 | 0.33 % |
| ff_hot | +1.19 | +33.60 % | -3.86 / -4.83 | 0.952 | 10.63 | 99.4 | 0.05 % |
| ss_hot_lowrc | -0.86 | +31.98 % | -3.66 / -4.56 | 0.938 | 9.45 | 56.6 | 0.73 % |

| At tt | Present design | Attempt 5 |
|---|---|---|
| noise, input-referred (limit 250 uV, target 230 uV) | 242.5 uV | 292.5 uV |
| its flicker part | 100.0 uV | 184.3 uV |
| gain at f0 that the noise is referred by | -1.42 dB | -2.53 dB |
| power (limit 9 mW) | 8.08 mW | 8.08 mW |

The shunt xsa sets the headroom in both. The attempt meets ota_headroom at every corner, where the present design misses it at ss_hot_lowrc on the schematic. The trim bench was not run, because the attempt misses both function and noise.

### Sizing runs
The sizes came from ota_stab and tran runs on scratch copies of the two netlists at f888ec9, one bench at one corner a run. ota_stab holds y at vcm, so R_z hardly enters its figures. From the present OTA:

| OTA change | phase20 at tt / ff_hot, deg | xi at tt | note |
|---|---|---|---|
| none | -4.32 / -5.49 | 10.15 | |
| shunts w=35 l=0.7, copies w=17.5 l=0.7 | -3.34 / -4.40 | 11.03 | |
| shunts w=25 l=0.5, copies w=12.5 l=0.5 (taken) | -2.86 / -3.86 | 12.6 | |
| shunts w=37.5 l=0.5, copies w=18.75 l=0.5 | -2.87 / -3.88 | 13.66 | |
| as the last, followers w=125 | -2.69 / -3.67 | 13.96 | |
| as the last but one, PMOS sources w=62.5 l=0.5 (xpr w=2 l=0.5) | -2.83 / -3.80 | 13.45 | |
| shunts w=20 l=0.5, copies w=10 l=0.5 | - / -3.90 | - | headroom 29.5 mV at ss_hot_lowrc |
| 10 % more current, shunts w=27.5 l=0.5, copies w=13.75 l=0.5 | -2.80 / -3.79 | 13.63 | power 8.73 mW at tt |
| 50 % more current, shunts w=37.5 l=0.5, copies w=18.75 l=0.5 | -2.63 / -3.59 | 17.71 | power 11.34 mW at tt |

In the two rows with more current, the PMOS sources were w=137.5 over res_high_po l=3.22 (1.02 kOhm) and w=187.5 over l=2.04 (0.75 kOhm), so the 0.35 V across the resistor was kept, and the followers (w=220, 300), copy cascodes (w=165, 225), mirror devices xpm1 and xpm2 (w=24.1, 32.85) and mirror cascodes (w=68.75, 93.75) were widened in proportion. With the 10 % row and an all-triode R_z (w=150 l=0.5 nf=27) function spanned -4.62 (ss_hot) to +0.61 dB (ff_hot) and the noise was 312.4 uV.

The all-triode R_z against the length of the shunts and copies, with function from tran and noise at tt:

| Shunts and copies | R_z (nfet_01v8, l=0.5) | tt, dB | ss_cold, dB | ss_hot, dB | ff_hot, dB | ss_hot_lowrc, dB | noise, uV |
|---|---|---|---|---|---|---|---|
| l=1 (today's) | w=100 nf=14 | -2.87 | -3.76 | -4.99 | +1.64 | +0.22 | 271.6 |
| l=0.75, w=37.5 and 18.75 | w=120 nf=14 | -3.02 | | -4.86 | +0.73 | | |
| l=0.6, w=30 and 15 | w=140 nf=14 | -2.58 | | -4.36 | +1.15 | | 284.1 |
| l=0.5 (taken) | w=212 nf=27 | +0.05 | -1.42 | -2.07 | +5.97 | +2.87 | 245.7 |
| l=0.5 (taken) | w=152 nf=14 (taken) | -2.45 | -3.20 | -4.16 | +1.19 | -0.86 | 292.5 |
| l=0.5 (taken) | w=158 nf=14 | | | -3.89 | +1.73 | | |

### Where the lag is now
We put 0 V sources in series with the shunts, the copy cascode of side a and the mirror's output device of side b in scratch copies of the ota_stab runs, and read each current's phase at 20 MHz against the input, in degrees. The whole OTA's figure comes from that AC run and differs from ota_stab's by up to 0.06 deg.

| Corner | shunt a / shunt b | side a at the output | side b at the output | whole OTA |
|---|---|---|---|---|
| tt, present | -3.24 / -2.77 | -3.47 | -5.08 | -4.28 |
| tt, attempt 5 | -1.76 / -1.39 | -1.98 | -3.66 | -2.82 |
| ff_hot, present | -3.53 / -3.10 | -3.84 | -7.04 | -5.43 |
| ff_hot, attempt 5 | -1.89 / -1.54 | -2.18 | -5.43 | -3.80 |

The shorter shunts and copies halved the lag of the local loops, but the PMOS mirror still adds 2.3 deg at tt and 3.9 deg at ff_hot to side b, which carries half the signal, and that is now the larger part of the OTA's lag. More current buys little, because the mirror and the drains on da grow with it.

### Conclusion
The all-triode R_z does most of the work. With today's OTA it takes the spread of the function row from 13.8 to 6.6 dB, and the shorter shunts and copies take it to 5.35 dB, against a window of 5 dB. Attempt 5 then misses function by 0.16 dB at ss_hot and 0.19 dB at ff_hot. A wider R_z lifts both ends, ff_hot about twice as fast as ss_hot, so no width of R_z closes both.

The noise row is lost. At the same current a device of half the length makes roughly four times the flicker noise power, and the flicker part of the filter's noise rose from 100.0 to 184.3 uV. The R_z that balances the function row also lowers the gain at f0 at tt, by which the noise row divides. With today's OTA and the triode R_z alone the noise is already 271.6 uV, and with the shorter devices and an R_z that keeps tt near 0 dB it is 245.7 uV, but function then reaches +5.97 dB at ff_hot. No point we ran meets function at all five corners, and every point within 1 dB of it whose noise we ran misses the noise row.

## Status
The gain row is met. The function row is missed, with the present design at +10.68 dB (ff_hot), +9.24 dB (ss_hot_lowrc) and -3.35 dB (ss_cold) on the extracted section (run at f3a6c12, ota-driven-cascode-startup.md), and stays in signoff/pending with its best figure. Three recorded attempts (attempts 3 and 4 above, the three output stages of ota-output-stage.md, and attempt 5) show it out of reach with this topology. The best figure is attempt 5's, -4.16 to +1.19 dB on the schematic, which costs the noise row (292.5 uV against 250 uV). With the noise row met, the best is +5.97 dB at ff_hot on the schematic. Meeting function and noise together needs a faster OTA, the mirror path included, with no more flicker noise from the devices on da and the gain at tt kept near today's, which this topology did not give.
