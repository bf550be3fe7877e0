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
| kept | attempt 1, with the triode R_z of the section | 274.4 | 11.5 |

Attempt 3 removes the mirror from half the signal but puts side a's shunt and PMOS source at a gain of 1 instead of two at 0.5, which doubles their share of the noise power.

## Status
The row stays in signoff/pending with its best figure (274.4 uV at tt with the kept design). Two ways out were not tried here, because both change blocks that are being drawn: degeneration resistors under the copies and PMOS sources, which lowers their noise current where the headroom allows it (the PMOS sources have about 0.8 V), and more capacitance at a lower R_E, where 15 pF a node would give about 225 uV but needs about 2.7 mW more and misses the power row.
