# OTA: noise of the shunts and output copies

## What we saw
The first whole-filter noise run gave 426 uV input-referred at tt against the specification's 250 uV. The per-device table of the .noise run showed the 1:0.5 output copies and the shunts on top, and flicker noise alone made 241 uV of the 319 uV at the output.

## Cause
The shunts and copies pass their own noise current to the output at a gain of 0.5 and 1, and carry 250 and 125 uA. Under the headroom rule (the follower's source near 0.3 V at ss_cold, Vdsat of the shunt at most about 0.2 V) their gm per ampere cannot be made small, so the OTA's noise factor (input noise over R_E's own) stays near 12. Their gate node is also the local loop's speed, so a lower-noise, longer device is a slower one (filter-excess-phase.md). With 10 pF a node, 1.5 (kT/C)(1 + 2 xi Q) over the gain squared gives about 270 uV for xi = 12.

## Attempts
Figures from `signoff sim signoff/ifpass.toml noise --corner tt` on the schematic, and xi from ota_stab at tt.

| # | Change | vn_in_uv at tt | xi |
|---|---|---|---|
| 1 | shunts and copies from l=0.25 to l=1 at four times the gate area (first landing) | 426 to 271 | 12 |
| 2 | shunts w=30 l=0.5, copies w=15 l=0.5, followers w=100, for speed | 280.6 | 15 to 24 over the corners |
| 3 | one output path: side a copied 1:1, a cascoded PMOS source of I_B in place of the mirror | not run on the filter | 17.5 at l=1, 21.5 at l=0.5 (one OTA) |
| 4 | the gyrator at 1.25 times the capacitance and 1/1.25 of R_E, every OTA width and current times 1.25 (kept) | 249.4 | 9.1 to 13.6 |

Attempt 3 removes the mirror from half the signal but puts side a's shunt and PMOS source at a gain of 1 instead of two at 0.5, which doubles their share of the noise power.

Attempt 1 with the triode R_z of the section gave 274.4 uV at tt on the extracted section, with 115 uV of flicker.

## Attempt 4: more capacitance at a lower R_E
Both banks, R_E, R1 and R_z were scaled for 1.25 times the capacitance at 1/1.25 of the impedance, and every OTA device was widened 1.25 times at the same length, so its current and gm rise with 1/R_E. The OTA then has the same lag and noise factor, while kT/C and every device's input-referred noise power fall by 1.25. The white part went from 249 to 221 uV and the flicker part from 115 to 105 uV. R_z's poly half could not be shortened below the kit's length for w=5.73 um, so its nfet half was widened more than 1.25 times (w=330 um in 30 fingers) to keep R_z/R_E.

Figures from `signoff run signoff/ifpass.toml` in `make test` at commit 2d3b59a, on the extracted section (noise at tt only, as the row is stated):

| Corner | phase20, deg | phase25, deg | xi | gm R_E | drift, % | THD, dBc (HD2) | headroom, mV (whole sweep) |
|---|---|---|---|---|---|---|---|
| tt | -3.58 | -4.47 | 11.6 | 0.974 | -4.39, +3.25 | -44.2 | 61.6 |
| ss_cold | -3.04 | -3.80 | 13.6 | 0.991 | -4.70, +2.92 | -43.4 | 45.2 |
| ss_hot | -4.24 | -5.30 | 11.3 | 0.965 | -4.70, +2.92 | -40.6 | 38.3 |
| ff_hot | -4.72 | -5.90 | 10.0 | 0.954 | -3.37, +3.70 | -42.2 | 71.7 |
| ss_hot_lowrc | -4.59 | -5.73 | 9.1 | 0.941 | -4.75, +2.97 | -41.6 | 31.2 |

Noise at tt is 249.4 uV, 104.6 uV of it flicker. The device groups' shares of the output noise power are 61 % for the sections' nfet_01v8 (shunts, copies, switches and R_z's nfet), 21 % for their pfet_01v8_lvt (PMOS sources and output mirror), 8.6 % for their res_high_po and 7.4 % for their nfet_01v8_lvt (followers and cascodes). The headroom column comes from the corrected ota_op bench (ota-headroom-sweep.md). Power at tt is 8.76 mW against 7.30 mW before, and the drawn section grew from 42,967 to 50,082 um2.

## Status
The noise row is met with 0.6 uV to spare, short of the 230 uV target. The next levers are degeneration of the PMOS sources, which have about 0.8 V of room, and gate area of the shunts and copies for flicker. Both add devices or move the da node, so both need the OTA redrawn. The power left under 9 mW (0.24 mW) does not allow a larger scale.
