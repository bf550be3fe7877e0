# Filter: excess phase against the R_z lead over corners

## What we saw
In the first signoff run the gain at f0 after trim was +1.16 dB at ff_hot (limit +1 dB), and the transient gain before trim (row function) was +7.0 dB at ff_hot and -4.6 dB at ss_cold. At tt both sit near -1.3 dB.

## Cause
Each OTA lags 3.2 deg (ss_cold) to 4.6 deg (ff_hot) at 20 MHz, and both lags of a section add. R_z puts a lead of atan(w C R_z) at node y, about 7.1 deg at tt, which follows the poly and MIM corners instead. Each uncancelled degree lifts a section's gain by about 1.4 dB. Before trim it is worse, because f0 itself moves from 16 MHz (ss) to 25 MHz (ff_hot) at code 26, and the lag and lead grow with f0 at different rates.

## Status
Open, listed in signoff/pending. A faster local loop (a lighter gate node at the shunt) shrinks the part that must be cancelled, and so the spread. That trades directly against the noise fix in ota-noise.md, so both are taken up with the corners.
