# OTA: driven copy cascodes with a start-up device

## Design
HD2 comes from the copies' drains sitting at a fixed cascode level while each shunt's drain follows its input (doc/notes/ota-cascode-bootstrap.md). In this attempt each copy cascode is a copy of the follower: gate on the OTA's own input, body at its source in an isolated p-well, so v(oa) follows v(sa) one for one. At w=200 (the follower's width at half its current) the copy's drain sits 24 to 57 mV above the shunt's over a ±50 mV input.

```
-xoa  out vcn oa  vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=4 ad=14.5 as=14.5 pd=55 ps=55
+xoa  out inp oa  oa  sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=16 ad=57.5 as=57.5 pd=213 ps=213
+xsta out da  oa  vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
-xob  pm  vcn ob  vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 nf=4 ad=14.5 as=14.5 pd=55 ps=55
+xob  pm  inn ob  ob  sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=16 ad=57.5 as=57.5 pd=213 ps=213
+xstb pm  db  ob  vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
```

vcn then drives no OTA device.

## Why it latched, and the start-up
With the cascodes driven and no start-up, the new startup bench (doc/notes/startup-bench.md) finds both sections with x about 0.7 V low and y 0.6 to 0.9 V high, at 41 to 42 % less supply current and a tone 28 to 30 dB down, at tt and at ss_cold (the earlier attempt's w=50 cascodes with the body at vss). With x low the cascode of ota1's side a is off, so its copy cannot sink and only the mirror side drives y, upwards. ota2, with y high, cannot pull x back up. The loop that should restore x has lost the one path that carries its sign.

In that state the follower on the low input is off, so the PMOS source pulls da towards vdd. The start-up device sits beside each cascode with its gate on da (db on side b), so it carries the copy's current exactly when the cascode cannot. In normal operation da is 0.26 to 0.60 V above oa, under the threshold of a regular nfet_01v8 with l=4, and the device leaks under 5 nA against 130 to 220 uA in the cascode (tt, ss_cold, ff_hot over ±50 mV).

## Figures
All on the schematic section, from a scratch configuration without the section's layout key, kept OTA against the driven one, at commit 0b244bf.

| Corner | tt | ss_cold | ss_hot | ff_hot | ss_hot_lowrc |
|---|---|---|---|---|---|
| OTA HD2 at 50 mV peak, kept (block_hd) | -43.4 | -39.3 | -40.2 | -42.4 | -40.8 dBc |
| OTA HD2 at 50 mV peak, driven | -51.7 | -48.6 | -47.7 | -47.7 | -47.6 dBc |
| thd at the trimmed code, kept | -44.8 | -44.3 | -41.5 | -43.2 | -42.1 dBc |
| thd at the trimmed code, driven | -48.8 | -52.4 | -43.9 | -44.3 | -44.9 dBc |
| output for 100 mVpp at the trimmed code, kept | 77.5 | 72.9 | 77.9 | 90.1 | 75.6 mVpp |
| output for 100 mVpp at the trimmed code, driven | 108.3 | 99.7 | 112.8 | 131.2 | 105.8 mVpp |
| OTA phase at 20 MHz, kept (ota_stab) | -3.66 | -3.18 | -4.37 | -4.71 | -4.64 deg |
| OTA phase at 20 MHz, driven | -4.44 | -3.92 | -5.28 | -5.56 | -5.54 deg |
| gm*R_E, kept | 0.974 | 0.990 | 0.964 | 0.954 | 0.940 |
| gm*R_E, driven | 0.955 | 0.961 | 0.946 | 0.941 | 0.939 |
| gain before trim (tran), kept | -1.79 | -4.29 | -4.13 | +4.91 | +2.62 dB |
| gain before trim (tran), driven | +1.35 | -2.26 | -1.89 | +12.43 | +12.59 dB |

ota_op's least headroom is unchanged (61.6, 45.2, 38.3, 71.7 and 31.2 mV, the shunt at the input's trough), and the driven cascodes keep at least 330 mV past Vdsat. Power at tt is 8.760 mW against 8.764 mW. The trim bench gives a gain after trim of +2.06 dB at ff_hot and +0.93 dB at ss_hot with the driven cascodes (kept: -0.98 and -2.17 dB), so the locked gain row (at most +1 dB) is missed at ff_hot. The bandwidth after trim narrows from 2.87 to 2.41 MHz at ff_hot, and the drift at ss_hot moves from -4.73 to -3.98 %.

The driven OTA starts at every corner. With the new startup bench at the five locked corners, the three crossed corners and with 100 us ramps at ss_cold and ff_hot, every x and y is within 12.9 mV of its vcm, the supply current within 2.7 % of the operating point's and the tone within 0.34 dB of the AC gain:

| Run | settle_us | level_err_mv | idd_err_pct | tone_err_db |
|---|---|---|---|---|
| tt | 3.92 | -1.9 to 2.4 | -1.12 | -0.12 |
| ss_cold | 5.98 | -0.55 to 0.44 | -2.68 | 0.00 |
| ss_hot | 4.83 | -1.3 to 1.8 | -2.50 | 0.02 |
| ff_hot | 3.95 | -10.3 to 12.9 | -0.37 | 0.25 |
| ss_hot_lowrc | 4.97 | -0.85 to 1.07 | -0.33 | 0.16 |
| ss_cold_lowrc | 4.27 | -0.43 to 0.35 | -0.30 | -0.34 |
| ff_cold_highrc | 4.84 | -3.1 to 4.5 | -2.68 | -0.01 |
| ff_hot_lowrc_lowv | 3.23 | -7.9 to 10.1 | -0.38 | -0.01 |
| ss_cold, 100 us ramp | 0 | -0.56 to 0.45 | 0.00 | -0.02 |
| ff_hot, 100 us ramp | 0 | -10.3 to 12.9 | 0.00 | 0.21 |

Two smaller variants were tried on block_hd at tt. With the body at vss (w=50, the earlier attempt's device with the start-up added) the copy's drain sits so low that the copy leaves saturation, and HD2 is -33.0 dBc. With the body at its source and w=100, HD2 is -49.0 dBc and the phase at 20 MHz -4.12 deg at tt and -5.20 deg at ff_hot.

## Status
Not taken into ip/ifp_ota.sp. The start-up works, and HD2 falls by 7 to 9 dB, but the driven cascodes add 0.7 to 0.9 deg of lag at 20 MHz (0.46 deg at w=100), which raises the filter's gain by about 3 dB after trim and up to 10 dB before trim, and the gain row after trim is missed at ff_hot. The lag grows with the cascode's width, so it comes from the driven device itself. We have not separated its parts; the gate-drain capacitance, which feeds the input straight to the output, is the first to check. The lever can come back once the lag is paid for, by a lead at y that covers another 0.8 deg or a smaller driven device, and once the OTA's layout can hold two more isolated p-wells.
