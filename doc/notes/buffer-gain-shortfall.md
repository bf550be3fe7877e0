# Buffer gain: 0.6 dB instead of 0.4 dB

## What we saw
The gain from `in` to `out` at 20 MHz is -0.55 to -0.63 dB over corners with the last buffer's load (1 pF and 20 kOhm). The budget is -0.4 dB. It is flat to 0.03 dB from 15 to 25 MHz.

## Cause
The gate window (0.15 to 0.55 V at every corner) fixes the follower's Vsg at 300 uA, which limits L to about 0.7 um. There gm/gds is only about 38, and that gds alone costs 0.23 dB. The load and the current source's gds cost another 0.2 dB, and the coupling divider 0.13 dB. The output resistance is about 290 Ohm (1/gm at 3.4 mS), not 200 Ohm, because 5 mS would need about 500 uA at this overdrive.

## Tried, not kept
A second pfet_01v8_lvt (400/0.35 um) below the follower, its gate on the follower's gate, keeps the follower's Vsd constant. It improved the gain to -0.40 to -0.50 dB but left the follower only 0.22 V of Vsd, pulled the ss_cold gate down to 0.159 V and added 20 fF at the input. It was left out of the first cut. Reaching -0.4 dB needs either that stage with more margin or more current.
