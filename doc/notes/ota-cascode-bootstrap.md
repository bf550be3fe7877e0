# OTA: copy cascodes driven from the inputs

## What we saw
HD2 is all of the THD (L4 of the review), -40.3 dBc at ss_hot after trim with the kept design. In ota1 the follower's source on side a moves with x while the copy's drain is held by the cascode on vcn, so the copy's current ratio to the shunt moves with the signal through their output conductance. That is a second-order term.

## Attempt
The gates of both copy cascodes (xoa, xob) went to the OTA's own inputs (inp, inn), so each copy's drain follows its shunt's drain. The cascodes were w=80 l=0.5, half the follower at half its current, first with the body at the source in an isolated p-well and then with the body at vss. Figures from `signoff sim signoff/ifpass.toml` on the schematic.

| Variant | thd at ss_hot_lowrc | thd200 | gm*R_E | operating point |
|---|---|---|---|---|
| vcn cascodes (kept) | -42.3 dBc | -34.5 dBc | 0.94 to 0.99 | |
| gates on the inputs, body at source | -51.9 dBc | -45.8 dBc | 0.92 to 0.94 | no DC solution at tt (gmin stepping fails), the trim sees no peak |
| gates on the inputs, body at vss | not run | | 0.87 to 0.91 | a second state at ss_cold, 3.9 mW and -31.6 dB |

## Status
Rejected for now. The HD2 mechanism is confirmed (about 10 dB at ss_hot_lowrc), but the cascode gate on the signal opens a DC loop through the gyrator, and the filter found a wrong state. It needs a start-up analysis before it can come back. The thd row is met with the kept design, with 0.3 dB of margin at ss_hot.

A start-up device beside each driven cascode later made the filter start at every corner, and the startup bench now sees a latched section. That attempt, and the lag that kept it out, are in doc/notes/ota-driven-cascode-startup.md.
