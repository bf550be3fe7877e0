# OTA: the follower's drain cascode runs out of room at ff_hot

## What we saw
The first OTA had an nfet_01v8_lvt cascode on each follower's drain, gate at vcn, as planned. At ff_hot (1.98 V, 85 C) the shunt's gate sat at 0.73 V while the cascode's source had to stay above the follower's source (0.39 V, 0.44 V at the peak of a 100 mVpp input). The cascode was left with about 90 mV of vds and went into triode. The excess phase of gm at 20 MHz rose from 2.7 deg at tt to 4.6 deg at ff_hot, and gm*R_E fell to 0.94. Lowering vcn to give the cascode room takes it from the follower, whose vds was already down to 0.1 V at tt with vcn at 1.05 V.

## Cause
Node d is the shunt's gate, so the follower and the cascode must both fit between the follower's source and one NMOS vgs. Thresholds fall together at ff_hot, but the follower's source rises with its own lower vgs, so the gap closes.

## Fix
The cascode was removed, and the shunt is a regular-Vt nfet_01v8, so that v(d) sits well above the follower's source. The follower then has the gap between its source and one regular-Vt vgs to itself. The cascode did not help linearity either: the follower's vds still moves with its source, with or without it. What it did was keep d's swing off the input gate, which now reaches vcm through the follower's Cgd. ota_stab prints the least margin over the input range as headroom_mv, held at 50 mV or more by the row ota_headroom (78 mV at ff_hot and 96 mV at ss_cold in `signoff run signoff/ifpass.toml` on the schematic).
