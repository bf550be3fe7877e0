# OTA: degenerated PMOS sources and R_E in short segments, drawn

## Design
Each PMOS source (xpa, xpb) now sits on 1.12 kOhm of res_high_po (w=1.41, l=3.66) to vdd, about 0.35 V at 312 uA and gm R near 3. The resistors are drawn by layout/ifp_ota.tcl above the bias tracks, each in an n-well ring of its own tied to vdd, and qa and qb climb to them on fixed trunks at the outer end of each source's strap.

Their gate line pg comes from a reference inside each OTA: one vbn unit (nfet_01v8 w=2 l=1, 10 uA) into one PMOS unit (w=4 l=1) over 35 kOhm (res_high_po w=0.35 l=34.25, 31.25 times the source resistor). The OTA therefore takes vbn in place of vbp. We did not degenerate the vbp diode in ifp_bias, because the buffers take vbp too and their plain PMOS sources would have seen about 0.35 V more gate drive. The section draws the three reference devices beside each OTA's outer edge and carries vbn to both sides on a new track through the OTAs, joined to R_z's vbn line at the right edge. The section keeps its vbp port, which nothing inside it uses now.

R_E is three series segments of w=2.85 l=0.61 and R1 twelve of the same, drawn as one ring of stripes each and joined in met1. The contact heads carry no temperature coefficient in the kit's model, so the short segments lower R_E's coefficient, and R1 follows it exactly, so Q tracks. The shunts and copies are not degenerated.

| Resistor (R_z from the lead bench) | Before | Now |
|---|---|---|
| R_E at -20 / 27 / 85 C, tt | 628.7 / 639.8 / 657.4 Ohm | 631.9 / 638.1 / 647.9 Ohm |
| R1 at 27 C | 2.53 kOhm | 2.55 kOhm |
| R_z at tt, and its lead at 20 MHz | 91.9 Ohm (nfet in 30 fingers), 8.19 deg | 96.2 Ohm (nfet in 27 fingers), 8.57 deg |

R_z's nfet half was shortened to 27 fingers of 11 um to make up for the lag that the lower source current adds (below). With 24 fingers the gain after trim fell by 1.4 dB at ff_hot on the schematic, but the rejection at 10 MHz fell to 29.8 dB at ss_hot_lowrc.

## Figures
All from the extracted section at commit 335e96e, `signoff sim signoff/ifpass.toml trim noise tran --samples 0 -j 2` and `signoff sim signoff/ifpass.toml ota_stab ota_op block_hd --samples 0 -j 2` (the last three do not depend on R_z, so they were run once at commit acc4521). ota_op and block_hd simulate the schematic OTA.

| Corner | phase20 / phase25, deg | xi | gm R_E | drift, % | gain after trim, dB | OTA HD2, dBc | headroom, mV | power, mW |
|---|---|---|---|---|---|---|---|---|
| tt | -3.90 / -4.87 | 10.2 | 0.977 | -3.05, +2.45 | -1.03 | -45.6 | 76.0 | 8.08 |
| ss_cold | -3.42 / -4.28 | 11.6 | 0.990 | -3.75, +2.07 | -1.27 | -42.4 | 64.7 | 6.80 |
| ss_hot | -4.67 / -5.83 | 9.8 | 0.963 | -3.75, +2.07 | -0.54 | -42.6 | 54.4 | 6.88 |
| ff_hot | -5.12 / -6.41 | 8.9 | 0.959 | -1.95, +2.70 | +0.43 | -43.2 | 85.5 | 9.34 |
| ss_hot_lowrc | -5.00 / -6.24 | 8.2 | 0.945 | -3.70, +2.07 | -1.28 | -42.9 | 46.5 | 6.94 |

Noise at tt is 227.3 uV input-referred, 95.2 uV of it flicker, against 249.4 and 104.6 uV before. The pfet_01v8_lvt share of the output noise fell from 21 % to 9.6 %, which is now mostly the output mirror, and the res_high_po share rose from 8.6 % to 13.4 %. Before R_z was retuned the noise was 220.4 uV, because the gain at f0 was 0.44 dB higher. The OTA's HD2 on the schematic cell before this change was -43.4, -39.3, -40.2, -42.4 and -40.8 dBc in the table's order. Every drift figure is now within 4 %, where the worst was -4.75 % before.

gm R_E hardly moved (0.974 to 0.977 at tt, 0.941 to 0.945 at ss_hot_lowrc), so the loop gain was not what limited it, and the drift came from R_E's coefficient. On the schematic, degeneration alone left the drift at -4.83 % at ss_hot_lowrc, and the segments alone brought it to -3.69 %. At ss_hot_lowrc gm R_E still falls from 0.962 at 27 C to 0.944 at 85 C on the schematic. With the mirror cascodes' gate held at 0.5 V in a scratch run the fall was about 1.2 %, so the mirror cascodes (review finding G2) are the next drift lever.

## Headroom
The headroom rose at every corner (31.2 to 46.5 mV at ss_hot_lowrc, 38.3 to 54.4 mV at ss_hot, 45.2 to 64.7 mV at ss_cold). The plain sources ran at a larger vsd than the bias diode and carried more than their 312 uA (336 uA at tt, 319 uA at ss_hot_lowrc). The degenerated ones carry 302 and 289 uA, which lowers the shunt's Vdsat by about 10 mV and the follower's vgs by about 6 mV. A slightly lower source current is the cheapest way to reach 50 mV at ss_hot_lowrc, but it would add lag.

## What it costs
- The lag rises by 0.3 to 0.4 deg at 20 MHz at every corner, because the shunts' current fell with the sources'. Before trim the function row moves further out (+8.10 dB at ff_hot, +4.84 dB at ss_hot_lowrc and -3.51 dB at ss_cold, against +5.53, +2.92 and -4.04 dB).
- The gain after trim spans -1.28 to +0.43 dB, against -1.91 to -0.20 dB before, so ff_hot sits above the -0.3 dB target.
- Each OTA gets 5 more devices. The OTA cell grows from 50.1 to 54.3 um in height and the section from 50,082 to 51,344 um2. `signoff run signoff/ifp_section.toml` passes (DRC, LVS, section_f0_tt +0.49 %).
- Power at tt falls from 8.76 to 8.08 mW, because the sources no longer run above their current.
