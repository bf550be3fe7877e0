# OTA: driven copy cascodes with a start-up device

## Design
HD2 comes from the copies' drains sitting at a fixed cascode level while each shunt's drain follows its input (doc/notes/ota-cascode-bootstrap.md). Each copy cascode is now a copy of the follower: gate on the OTA's own input, body at its source in an isolated p-well, so v(oa) follows v(sa) one for one. A small start-up device beside each copy keeps the gyrator out of a latched state after the supply ramp.

```
xoa  out inp oa  oa  sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35 nf=12 ad=43.5 as=43.5 pd=160 ps=160
xsta out da  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
xob  pm  inn ob  ob  sky130_fd_pr__nfet_01v8_lvt w=150 l=0.35 nf=12 ad=43.5 as=43.5 pd=160 ps=160
xstb pm  db  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
```

vcn drives no OTA device any more. Its track still runs through the OTA cell so that the section's wiring is unchanged.

The cascodes add lag at 20 MHz, which the lead R_z at y pays for. R_z's poly half (xrzp1, xrzp2 in ip/ifp_section.sp) went from l=0.6 to l=1.1, so R_z rose from 96.2 to 110.3 Ohm at tt and its lead at 20 MHz from 8.57 to 9.80 deg (benches/lead.sp). We lengthened the poly half and left the nfet half alone because the poly half follows R_E, and the gain after trim had to come down most at ff_hot, where the nfet half is smallest.

## Layout
layout/ifp_ota.tcl puts each cascode in an isolated p-well of its own inside the followers' frame. The frame's deep n-well now holds four holes in one row, from the centre outward xoa, xfa on side a and xob, xfb on side b, with an n-well stripe and its tap between each pair. The cascode's fingers are as long as the follower's (12.5 um), so both share one gate line on inp. The source strips are tied to the hole's own p-tap ring, which makes the body oa.

The start-up device stands in the N row where the old cascode stood. Its gate joins the shunt and copy's gate line through an m2 jumper, because a shared line would leave the copy's ring with no metal down to vss. Two trunks are new on each side: oa from the copy's drain strap up to the cascode's source strap, and out, which now rises from the start-up device's drain and lands on the cascode's drain strap, carried over in m2 to meet it. The OTA cell grows from 51.52 to 59.28 um in width at the same height, and the section from 199.74 x 252.64 to 199.74 x 253.14 um (50,562 um2), the extra height from the longer R_z.

## Why it latched, and the start-up
With the cascodes driven and no start-up, the startup bench (doc/notes/startup-bench.md) finds both sections with x about 0.7 V low and y 0.6 to 0.9 V high. With x low the cascode of ota1's side a is off, so its copy cannot sink and only the mirror side drives y, upwards. ota2, with y high, cannot pull x back up. In that state the follower on the low input is off and the PMOS source pulls da towards vdd, so a device gated by da that sinks from out restores the loop.

The earlier study put the start-up device's source on oa. On the degenerated OTA that made the operating point fail at ss_cold: gmin stepping and source stepping both failed, and ngspice fell back to a transient operating point with the ramped sources at their time-zero value. The startup bench's reference then read an idle current of -16 uA and an AC gain of -43.5 dB, so startup_current and startup_tone failed although the ramp itself started the filter. Without the start-up device, or with its source on vss, true gmin stepping converges at every corner. We took the source on vss. In normal operation the device then carries 0.84 uA at tt and 1.01 uA at ff_hot, against 153 and 165 uA in the cascode, and it is part of every figure below.

A section whose start-up gates are on vss latches on the extraction at tt and ss_cold (x1 -712 and -741 mV from vcm, supply current 41 and 42 % low, tone 32 and 29 dB down), so the planted fault tests/faults/startup_device_off.patch fails startup_level.

## Sizing
The lag follows the cascode's size. At tt on the schematic, on the OTA before the PMOS sources were degenerated (block_hd for HD2 at 50 mV peak, ota_stab for the phase and gm*R_E):

| Cascode | HD2 | phase at 20 MHz, tt | phase at 20 MHz, ff_hot | gm*R_E, tt |
|---|---|---|---|---|
| vcn, w=50 l=0.5 (old) | -43.4 dBc | -3.66 deg | -4.71 deg | 0.974 |
| driven, body at vss, w=50 l=0.5 | -33.0 dBc (copy in triode) | | | |
| driven, w=50 l=0.5 | -38.5 dBc | -4.07 deg | -5.10 deg | 0.904 |
| driven, w=100 l=0.25 | -46.0 dBc | -3.84 deg | -4.88 deg | 0.931 |
| driven, w=100 l=0.35 | -49.8 dBc | -3.92 deg | -4.98 deg | 0.940 |
| driven, w=100 l=0.5 | -49.0 dBc | -4.12 deg | -5.20 deg | 0.938 |
| driven, w=150 l=0.35 (taken) | -52.4 dBc | -4.01 deg | -5.09 deg | 0.950 |
| driven, w=200 l=0.5 | -51.7 dBc | -4.44 deg | -5.56 deg | 0.955 |

## R_z
The gain after trim on the schematic section with the driven cascodes, for four lengths of R_z's poly half (trim bench, scratch configuration without the section's layout key):

| Poly l | tt | ss_cold | ss_hot | ff_hot | ss_hot_lowrc |
|---|---|---|---|---|---|
| 0.6 um (before) | -0.22 | -0.25 | +0.71 | +1.23 | -0.27 dB |
| 0.78 um | -0.79 | -0.80 | +0.14 | +0.61 | -0.83 dB |
| 0.95 um | -1.55 | -1.60 | -0.75 | -0.18 | code 60 |
| 1.1 um (taken) | -1.99 | -2.03 | -1.20 | -0.67 | code 60 |

The 0.6 and 0.78 um rows had the start-up source on oa. At 1.1 um the source on oa gave -1.75, -1.91, -1.05 and -0.45 dB, so where the source sits moves these figures by up to 0.2 dB. The lead raises f0 a little, and from 0.95 um the schematic at ss_hot_lowrc asks for code 60, outside 4 to 59. The schematic lands about three codes above the extraction (doc/notes/capbank-low-end-step.md), and the extraction chose code 57 there, so the trim_code row keeps two codes. The extraction's gain after trim came out 1.4 dB above the schematic's at ff_hot, against 0.84 dB with the old cascodes (+0.43 against -0.41 dB).

## Figures
All from the extracted section at commit f3a6c12, `signoff sim signoff/ifpass.toml trim thd tran noise ota_stab startup --samples 0 -j 3`. ota_op and block_hd simulate the schematic OTA (`signoff sim signoff/ifpass.toml block_hd ota_op --samples 0 -j 1`, same commit).

| Corner | tt | ss_cold | ss_hot | ff_hot | ss_hot_lowrc |
|---|---|---|---|---|---|
| gain after trim | -0.72 | -0.58 | +0.44 | +0.73 | -0.95 dB |
| bandwidth | 2.92 | 3.00 | 2.70 | 2.60 | 2.85 MHz |
| trim code | 27 | 7 | 7 | 56 | 57 |
| f0 after trim | -0.40 | -0.13 | -0.13 | -0.14 | +0.09 % |
| drift | -2.57, +1.91 | -3.20, +1.48 | -3.20, +1.48 | -1.52, +2.22 | -2.94, +1.33 % |
| rejection at 10 MHz | 32.6 | 33.0 | 32.6 | 34.3 | 31.9 dB |
| thd, 100 mVpp | -51.5 | -62.5 | -46.2 | -45.2 | -47.3 dBc |
| thd, 200 mVpp | -44.6 | -51.2 | -40.3 | -33.6 | -41.2 dBc |
| OTA HD2 at 50 mV peak | -52.8 | -55.4 | -49.7 | -48.5 | -48.5 dBc |
| OTA phase at 20 / 25 MHz | -4.41 / -5.50 | -3.93 / -4.91 | -5.27 / -6.58 | -5.67 / -7.09 | -5.57 / -6.95 deg |
| gm*R_E | 0.961 | 0.964 | 0.946 | 0.950 | 0.942 |
| gain before trim (tran) | -0.40 | -3.35 | -3.09 | +10.68 | +9.24 dB |
| ota_op headroom | 76.0 | 64.7 | 54.4 | 85.5 | 46.5 mV |

Noise at tt is 225.5 uV input-referred, and power at tt 8.08 mW. f0 before trim at tt is +0.59 % (function_tt).

The startup rows, on the same run:

| Run | settle_us | level_err_mv | idd_err_pct | vout_err_mv | tone_err_db |
|---|---|---|---|---|---|
| tt | 3.78 | -2.0 to 2.5 | -0.89 | 0.20 | -0.02 |
| ss_cold | 5.85 | -0.35 to 0.33 | -2.33 | 2.84 | -0.03 |
| ss_hot | 4.80 | -1.5 to 2.1 | -2.00 | 0.81 | -0.07 |
| ff_hot | 2.83 | -10.5 to 13.0 | -0.26 | -0.99 | -0.49 |
| ss_hot_lowrc | 3.33 | -1.05 to 1.32 | -0.24 | -1.18 | -0.04 |
| ss_cold, 100 us ramp | 0 | -0.34 to 0.27 | 0.00 | 0.78 | -0.02 |
| ff_hot, 100 us ramp | 0 | -10.5 to 13.0 | 0.00 | -1.31 | -0.50 |

The 100 us ramps come from `signoff sim signoff/ifpass.toml startup --corner ss_cold,ff_hot --at ramp=100u --samples 0 -j 2` at the same commit.

## Costs and what is left
THD meets the -45 dBc target at every locked corner on the extraction, with only 0.2 dB to spare at ff_hot, and OTA HD2 meets -50 dBc at tt and ss_cold only. The gain after trim stays inside the gain row, but ff_hot (+0.73 dB) misses the -0.3 dB target, while ss_hot_lowrc (-0.95 dB) meets it. A longer R_z would bring ff_hot down further, at the price of the schematic's trim code at the fast corners and of noise. The gain before trim, already out of the function row, rises to +10.68 dB at ff_hot and +9.24 dB at ss_hot_lowrc (+8.10 and +4.84 dB before). The lag at 20 MHz grew by 0.51 deg at tt and 0.55 deg at ff_hot on the extraction, more than the 0.35 to 0.43 deg of the schematic study, and we have still not separated where it comes from. ota_headroom is unchanged at 46.5 mV at ss_hot_lowrc.
