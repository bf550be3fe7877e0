# OTA: output stage for speed

## What we wanted
The function row needs the OTA to lag at most 1.0 deg at 20 MHz at every corner, and today it lags 3.5 to 5.1 deg on the bench below. The noise factor ξ must not rise while we get there. Three output stages were tried on one OTA, each against the same bench as today's cell. "Today's" OTA here is the cell before the gyrator was scaled by 1.25 (commit f98440b). The scaling widens every device at the same length and current density, so the lag, ξ and headroom of each attempt carry over to the scaled cell.

## Bench
ota_bench is a one-OTA deck in the style of ota_stab. inp is driven through 10 Ohm, inn sits on a stiff 0.9 V, and the output returns to 0.9 V through a 0 V source that reads its current. The bias lines come from ip/ifp_bias.sp. We ran it with plain ngspice at the five locked corners, using the kit's combined library with the passive corner swapped in as signoff does, one thread a run. Every OTA is a schematic with wire estimates: 15 fF on each internal node, and 40 fF more at da and db for the follower's p-well.

| Figure | How it is taken |
|---|---|
| lag at 20 and 25 MHz | phase of i(out)/v(inp) in AC |
| ξ | output current noise at 19.8 to 20.2 MHz over that of a shorted R_E, bias block included |
| gm·R_E | gm at 1 MHz times R_E's own resistance at 1 V |
| output current | current into the 0 V source at the operating point |
| headroom | least vds − vdsat over a DC sweep of ±50 mV at inp, over the followers, shunts, copies, PMOS sources and the mirror's output device (the row's set); cascodes are reported apart |
| HD2 | output current at 50 mV peak and 20 MHz, over ten periods after 100 ns |
| power | current from the OTA's own supply at the operating point |
| overshoot | output current for a 10 mV step, as in ota_stab |

The bench reads about 0.4 deg more lag than ota_stab on the extracted section (4.00 against 3.59 deg at tt, 5.08 against 4.74 deg at ff_hot), so the wire estimates are on the heavy side.

Its headroom is lower than the row's. ota_op takes vecmin of the device vectors after the DC sweep without saving them, so ngspice hands it the last sweep point only (+50 mV). Over the whole sweep today's shunt xsa keeps 31 mV at ss_hot_lowrc, 38 mV at ss_hot and 45 mV at ss_cold, at −50 mV, where the row reads 77 mV. The diode-side mirror cascode xpc1 also sits in triode at every corner but ss_cold (−68 to −311 mV), and the output cascode xpc2 reaches −30 mV at ss_hot. The row does not check either of them.

## Where the lag comes from
We replaced parts of today's OTA with ideal elements in an AC-only copy of the bench. In the following table, "gates off da" drives the shunts and copies from an ideal unity buffer of da, and "ideal mirror" replaces the PMOS mirror with a unity current-controlled source.

| OTA | lag at tt | lag at ff_hot |
|---|---|---|
| today's | 4.05 deg | 5.01 deg |
| copy gates off da | 3.45 deg | 4.33 deg |
| every gate off da | 2.20 deg | 2.93 deg |
| ideal mirror | 3.21 deg | 3.60 deg |
| every gate off da and ideal mirror | 1.36 deg | 1.52 deg |

The last row is the floor of this family of OTAs. With nothing on da but the drains, the wiring and the p-well, and with a perfect mirror, ff_hot still lags 1.5 deg. The shunt's current lags as C_da/gm_s, and gm_s also sets the shunts' and copies' noise, which is 63 % of ξ at tt (copies 4.95 and shunts 2.30 of 11.58 in a per-device .noise run).

## Reference
Today's ifp_ota with the wire estimates above.

| Corner | Lag at 20 MHz, deg | Lag at 25 MHz, deg | ξ | gm·R_E | Output current, µA | Headroom, mV | HD2, dBc | Power, mW | Overshoot, % |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.00 | 4.98 | 11.55 | 0.974 | 2.2 | 62 | -43.4 | 1.46 | 1.1 |
| ss_cold | 3.45 | 4.31 | 13.59 | 0.991 | -0.5 | 45 | -39.2 | 1.28 | 0.2 |
| ss_hot | 4.76 | 5.94 | 11.21 | 0.964 | 1.2 | 38 | -40.4 | 1.23 | 0.7 |
| ff_hot | 5.08 | 6.35 | 10.00 | 0.954 | 13.3 | 72 | -43.2 | 1.69 | 0.2 |
| ss_hot_lowrc | 5.07 | 6.34 | 9.12 | 0.940 | 1.1 | 31 | -41.0 | 1.24 | 0.8 |

## Attempt 1: shunt and copy gates behind a source follower
Each side gets a source follower from da to a new node g, and g drives the shunt and the copy. da then carries only the drains, the wiring and the follower's gate. In a1 the buffer is an nfet_01v8_lvt (w=24 l=0.15) in its own p-well at 80 µA from vbn. In a1b it is a native nfet_03v3_nvt (w=60 l=0.5) at 100 µA, whose gate-source voltage sits near 0 V, so da stays where it is today.

| Variant | Corner | Lag at 20 MHz, deg | Lag at 25 MHz, deg | ξ | gm·R_E | Output current, µA | Headroom, mV | HD2, dBc | Power, mW | Overshoot, % |
|---|---|---|---|---|---|---|---|---|---|---|
| a1 | tt | 2.44 | 3.04 | 10.75 | 0.938 | 2.3 | 80 | -25.4 | 1.67 | 1611 |
| a1 | ss_cold | 3.00 | 3.75 | 8.51 | 0.615 | -0.1 | -107 | -50.9 | 1.18 | 25.3 |
| a1 | ss_hot | 3.83 | 4.78 | 8.08 | 0.690 | 2.0 | -92 | -49.2 | 1.28 | 22.1 |
| a1 | ff_hot | 3.27 | 4.09 | 9.83 | 0.954 | 13.4 | 84 | -34.9 | 1.97 | 671 |
| a1 | ss_hot_lowrc | 3.97 | 4.95 | 6.36 | 0.654 | 1.8 | -99 | -49.4 | 1.28 | 17.7 |
| a1b | tt | 2.42 | 3.02 | 11.54 | 0.966 | 2.2 | 58 | -33.4 | 1.87 | 595 |
| a1b | ss_cold | 2.03 | 2.54 | 13.55 | 0.987 | -0.5 | 45 | -26.8 | 1.66 | 1242 |
| a1b | ss_hot | 3.00 | 3.74 | 11.19 | 0.955 | 1.2 | 34 | -31.4 | 1.62 | 230 |
| a1b | ff_hot | 4.22 | 5.28 | 9.12 | 0.818 | 13.2 | -37 | -24.3 | 2.15 | 17.8 |
| a1b | ss_hot_lowrc | 3.16 | 3.95 | 9.07 | 0.928 | 1.0 | 28 | -29.4 | 1.62 | 146 |

Rejected. The buffer's pole at g (0.34 pF of gates) lands inside the local loop. The AC gain peaks by 9 to 12 dB, the step response rings or oscillates, and the HD2 and overshoot figures above come from a ringing circuit. In a1 the lvt buffer lifts da by about 0.5 V, so at the ss corners the PMOS sources go into triode (−107 mV) and gm·R_E falls to 0.62 to 0.69. In a1b the native device's gate-source voltage turns negative at ff_hot (about −0.19 V), which takes da down, so the follower loses its room (−37 mV) and gm·R_E falls to 0.82. By hand, a buffer fast enough to keep the loop damped needs about 5 mS, roughly 300 µA a side, which is 4.3 mW more over the four OTAs against a power row of 9 mW at 7.3 mW today. It would also use up the room that the PMOS sources' degeneration needs.

## Attempt 2: faster copy and mirror paths
The current paths are kept, and their internal nodes are made lighter. In a2 the copy cascodes (xoa, xob) are nfet_01v8_lvt w=12 l=0.15 instead of w=40 l=0.5, and both mirror cascodes (xpc1, xpc2) are w=35 l=0.35 instead of w=50 l=0.5. In a2b the copy cascodes are w=36 l=0.15, so that v(oa) and v(ob) come back to v(sa) (within 9 mV at ss_hot_lowrc), and xpc2 is back as it is today.

| Variant | Corner | Lag at 20 MHz, deg | Lag at 25 MHz, deg | ξ | gm·R_E | Output current, µA | Headroom, mV | HD2, dBc | Power, mW | Overshoot, % |
|---|---|---|---|---|---|---|---|---|---|---|
| a2 | tt | 3.62 | 4.51 | 11.29 | 0.957 | 4.8 | 62 | -43.3 | 1.46 | 0.9 |
| a2 | ss_cold | 3.09 | 3.86 | 12.73 | 0.958 | -1.0 | 45 | -39.1 | 1.28 | 0.0 |
| a2 | ss_hot | 4.31 | 5.39 | 10.35 | 0.921 | 2.2 | 38 | -40.3 | 1.23 | 0.3 |
| a2 | ff_hot | 4.36 | 5.47 | 10.34 | 0.960 | 19.5 | 72 | -43.1 | 1.71 | 0.0 |
| a2 | ss_hot_lowrc | 4.68 | 5.84 | 8.11 | 0.878 | 2.1 | 4 | -41.2 | 1.23 | 0.4 |
| a2b | tt | 3.84 | 4.78 | 11.19 | 0.953 | -1.9 | 62 | -42.1 | 1.45 | 2.1 |
| a2b | ss_cold | 3.27 | 4.07 | 12.88 | 0.965 | -6.5 | 45 | -38.5 | 1.27 | 1.0 |
| a2b | ss_hot | 4.55 | 5.67 | 10.80 | 0.945 | -1.3 | 38 | -39.4 | 1.23 | 1.3 |
| a2b | ff_hot | 4.63 | 5.79 | 10.02 | 0.946 | 11.3 | 72 | -41.3 | 1.69 | 0.1 |
| a2b | ss_hot_lowrc | 4.88 | 6.08 | 8.75 | 0.919 | -1.7 | 31 | -39.8 | 1.23 | 1.5 |

Not taken. a2 gains 0.35 to 0.7 deg, but the narrow short cascodes need about 50 mV more gate-source voltage. That takes the copies' drains 50 mV below the shunts', so the copies are left with 4 mV of headroom and gm·R_E falls to 0.878 at ss_hot_lowrc. a2b restores the copies' headroom, but its gain shrinks to 0.15 to 0.45 deg. gm·R_E is still 1 to 2.6 % under today's, which the drift row cannot afford. We did not check whether that loss comes from the smaller diode-side cascode. ξ is no worse than today at any corner (10.02 against 10.00 at ff_hot). Even the ideal mirror would take only 0.8 to 1.4 deg off.

## Attempt 3: one output path, no mirror
Side a's shunt is copied 1:1 (w=40 l=1) through an lvt cascode (w=24 l=0.15). A cascoded PMOS source of I_B (25 units of vbp, like xpa) replaces the mirror, and side b keeps its follower loop with no copy. This is the earlier single-path attempt in ota-noise.md, now with its lag measured.

| Corner | Lag at 20 MHz, deg | Lag at 25 MHz, deg | ξ | gm·R_E | Output current, µA | Headroom, mV | HD2, dBc | Power, mW | Overshoot, % |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.35 | 4.18 | 15.24 | 0.987 | -12.0 | 62 | -37.7 | 1.43 | 0.3 |
| ss_cold | 3.01 | 3.77 | 17.85 | 0.998 | -8.9 | 45 | -34.9 | 1.26 | 0.3 |
| ss_hot | 3.98 | 4.98 | 14.51 | 0.967 | -4.9 | 38 | -37.3 | 1.22 | 0.5 |
| ff_hot | 3.74 | 4.68 | 13.17 | 0.977 | -15.2 | 72 | -38.7 | 1.64 | 0.2 |
| ss_hot_lowrc | 4.37 | 5.46 | 11.58 | 0.915 | -2.3 | 5 | -47.0 | 1.22 | 0.6 |

Rejected. This attempt gives the least lag at the hot corners (1.3 deg off at ff_hot), but the 1:1 copy doubles the copy gate on da, so the mirror's share is only half recovered. ξ rises by 3.7 at tt, because side a's shunt and PMOS source now reach the output at a gain of 1 (shunt 4.61, copy 4.83, PMOS source 2.04 in a per-device .noise run). HD2 is 3 to 6 dB worse at four corners. The short cascode leaves the copy with 5 mV at ss_hot_lowrc, as in a2.

## Conclusion
A lag of 1.0 deg at 20 MHz at every corner cannot be reached in this OTA family with ξ no worse than today. The best attempt was 3.0 to 4.4 deg, from attempt 3 at ξ up to 17.9. With every gate off da and an ideal mirror, ff_hot still lags 1.5 deg. The rest comes from the follower's and PMOS source's drains, the wiring and the p-well at da, against a shunt gm that also sets most of ξ. Of the three attempts, a2b is the only one that keeps ξ and the headroom. It is still not worth landing, because it gains at most 0.45 deg and loses 1 to 2.6 % of gm·R_E. Getting to 1 deg would need the output current taken from the shunt's own current instead of from a copy of its gate. At 1.62 V the 0.3 V at sa leaves no room for a conveyor under the shunt.
