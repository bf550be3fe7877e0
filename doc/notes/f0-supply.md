# Filter: a trimmed part's f0 against the supply

## What we saw
The production trim runs once, at 1.8 V and 27 C. The trim bench now trims there at every corner's process and passives and reads f0 at 1.62 and 1.98 V with the same code (row f0_supply, within ±1 % of 20.0 MHz). It also prints the supply's own share, f0 at 1.62 and 1.98 V against f0 at 1.8 V (supply_shift_pct). The supply alone moves f0 by -0.84 % at 1.62 V and +0.43 to +0.53 % at 1.98 V at tt, about three times the 0.3 % that leaves room for the trim's own residual:

| Design | Corner | f0_supply_pct, 1.62 / 1.98 V | supply_shift_pct, 1.62 / 1.98 V |
|---|---|---|---|
| before the mirror work (d25ddc3) | tt | -1.23 / +0.03 | -0.84 / +0.43 |
| before the mirror work (d25ddc3) | ss_hot | -1.52 / -0.25 | -0.85 / +0.44 |
| before the mirror work (d25ddc3) | ff_hot | -0.81 / +0.56 | -0.91 / +0.47 |
| mirror attempt, not kept (cd9cab3 with the trim bench of db96f03) | tt | -1.31 / +0.04 | -0.84 / +0.53 |

The figures come from `signoff sim signoff/ifpass.toml trim --corner C --samples 0` on the extracted section.

## Cause
f0 follows gm of the OTAs. A small deck drove one schematic OTA at tt with its output held at vcm and read |i(out)| R_E at 1 kHz and 15 MHz at 1.62, 1.8 and 1.98 V. The two frequencies agree within 0.05 %, so the effect is at DC, and gm R_E falls by 0.75 % from 1.8 to 1.62 V. The deck ran on the OTA of the mirror attempt (doc/notes/ota-mirror-cascode.md); the present OTA of f888ec9 gave 0.956, 0.963 and 0.967 at 15 MHz in the same deck without signoff's start-up file, the same -0.73 %. Replacing parts of the attempt's OTA by ideal ones splits it up:

| OTA | gm R_E at 1.62 / 1.8 / 1.98 V | change at 1.62 V |
|---|---|---|
| the mirror attempt's OTA (cd9cab3) | 0.9553 / 0.9625 / 0.9671 | -0.75 % |
| PMOS sources replaced by ideal 301.6 uA sources | 0.9629 / 0.9676 / 0.9713 | -0.49 % |
| and the mirror by an ideal current copy, xob's drain at 1.1 V | 0.9671 / 0.9671 / 0.9671 | 0 |
| and the copy's drain at vdd - 0.7 V instead | 0.9667 / 0.9671 / 0.9674 | -0.04 % |

The PMOS sources' current moves 2.7 % between 1.62 and 1.8 V (293.5 against 301.6 uA at tt), because their vsd follows vdd and their degeneration raises the output resistance only about fourfold. That takes a quarter of the effect. The PMOS mirror takes the rest, and the figure does not depend on whether its cascodes are saturated: the old mirror, with xpc1 in triode, moved the same 0.73 %.

## Attempts
1. The mirror's cascodes saturated, with vcp from a replica of the mirror (doc/notes/ota-mirror-cascode.md, not kept for the gain after trim). The supply's share stayed at -0.84 % at tt.
2. Longer devices where a vds follows vdd, each in the small deck with ideal PMOS sources: the mirror's cascodes at l=0.7 (w=400) moved the figure from -0.49 to -0.42 %, the copy cascodes at l=0.5 (w=214) and the copies and shunts at l=2 left it at -0.49 %.
3. More loop gain in the flipped-voltage follower, each in the small deck on the drawn OTA's schematic: the PMOS sources at l=2 (w=250), the followers at l=0.7 (w=420) and the shunts and copies at 1.5 times their width. All three left gm R_E's change at 1.62 V between -0.6 and -0.73 % (read at 15 MHz to three places).

None of them reaches the 0.3 % that the row needs at tt. A PMOS source that holds its current against vsd (a cascode, for which it has 150 mV too little at ss_hot) and an output stage without the PMOS mirror are what is left, and both are changes of the OTA's topology. The row stands in signoff/pending with its figure.

## What the datasheet says
The trim is specified at 1.8 V and 27 C, and the datasheet gives f0 of a trimmed part against vdd from the trim bench.
