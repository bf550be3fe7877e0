# OTA: degeneration and resistor segments, a schematic study not yet drawn

## What was tried
On the unscaled cell (commit f98440b, 10 pF a node) we degenerated the OTA and split its resistors, on the schematic section only, because every new device needs the OTA and section redrawn. The figures come from `signoff sim signoff/ifpass.toml` on the schematic with `--samples 0`, so they sit about 4 % above the extracted section's noise (284.9 against 273.6 uV for the unchanged cell).

| Change | Reason |
|---|---|
| 1.4 kOhm of res_high_po (w=2.85, l=11.02) over each PMOS source, 0.35 V at 250 uA, gm R about 2.45; the vbp diode gets 35 kOhm and loses its cascode | divides the PMOS sources' noise current by about 12 |
| buffers and xsrcn fed from vbp through a degenerated unit and an NMOS mirror into a local diode (about 20 uA more each) | degenerated in ratio, the buffers' level amplifier tail and xsrcn would leave saturation at ss_cold |
| R_E as four segments of w=2.85 l=0.5 (801 Ohm) and R1 as sixteen (3241 Ohm) | contact heads carry no temperature coefficient in the kit's model; they are now 57 % of each resistor |
| 130 Ohm (w=5.73, l=1) under each shunt and twice that under each copy, gm R about 0.27 | shunts and copies degenerated in ratio |
| followers at l=0.75 (w=240) | HD2 |
| R_z raised to about 167 Ohm | the added lag of 1.2 deg |

The kit's model gives each res_high_po one head of 345.8/(W + 0.156) Ohm, 115 Ohm at w=2.85. That is 14.4 % of the old R_E and 3.6 % of R1, not the 28 % and 8 % quoted earlier.

## Figures of the last variant (schematic, five locked corners)

| Corner | phase20 / phase25, deg | gm R_E | xi | OTA HD2, dBc | drift, % | gain after trim, dB | THD, dBc | function, dB | power, mW |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4.89 / 6.10 | 0.970 | 7.59 | -46.0 | -2.61, +2.09 | -2.37 | -45.9 | -1.91 | 6.66 |
| ss_cold | 4.49 / 5.61 | 0.976 | 8.18 | -42.8 | -3.60, +1.80 | -1.99 | -46.8 | -4.36 | 5.52 |
| ss_hot | 5.96 / 7.44 | 0.952 | 7.42 | -42.7 | -3.60, +1.80 | -1.23 | -41.4 | -4.20 | 5.61 |
| ff_hot | 6.02 / 7.53 | 0.956 | 7.07 | -43.8 | -1.55, +2.35 | -1.76 | -44.4 | +6.36 | 7.77 |
| ss_hot_lowrc | 6.11 / 7.63 | 0.939 | 6.62 | -43.4 | -3.33, +1.68 | -2.54 | -43.0 | +4.91 | 5.70 |

Noise at tt was 239.7 uV on the schematic, 86.2 uV of it flicker, against 284.9 uV before. The PMOS sources' share of the output noise fell from 12.6 % to 1.3 %, and the copies' from 42 % to 32 %. The same variant scaled by 1.2 (a copy with both banks widened) gave 217.6 uV at 7.70 mW. The headroom figures of this study came from ota_op before its sweep was saved (ota-headroom-sweep.md), so they are not given here.

## What it costs
- The lag rises by about 1.2 deg at 20 MHz, so the function row moves further out (+6.36 dB at ff_hot).
- The vcm ripple doubles (0.61 to 1.31 mV at tt), and vcm_decoupling's gain change reaches -0.127 dB at tt, past the 0.1 dB of review finding R6.
- ota_stab's overshoot reaches 3.7 % at ss_cold.

## Status
The PMOS sources' degeneration and the segmented R_E and R1 were taken and drawn (ota-source-degeneration.md), with the reference inside each OTA instead of a degenerated vbp line, because the buffers share vbp. The shunts and copies stay undegenerated for lack of headroom.
