# OTA: gm 12 % low from the output copy's vds

## What we saw
With the bias block's vcn (about vref + 0.15 V) in place of an ideal 1.05 V, ota_stab printed gm*R_E = 0.88 at tt.

## Cause
The 1:0.5 copies sat under nfet_01v8 cascodes, whose vgs near 0.8 V left the copies at vds = 0.23 V, while the shunts they copy sit at the follower's source, about 0.34 V. At l=0.25 the drain-induced threshold shift made the copies carry about 10 % less than half the shunt current.

## Fix
The output cascodes are nfet_01v8_lvt at the follower's current density, so that v(oa) lands close to v(sa) and tracks it over corners. gm*R_E came back to 0.97 to 1.0 at tt and ss_cold (0.95 at ff_hot, see the open rows).
