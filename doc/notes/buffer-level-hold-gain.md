# Buffer level-hold amplifier: too little gain

## What we saw
The first cut held the replica source with a single-stage amplifier, a pfet_01v8_lvt pair with an nfet mirror load. The replica source sat 4 to 15 mV above vcm (tt and ss_cold). The amplifier output has to rest at the follower's gate level (0.18 to 0.52 V over corners) while the mirror diode sits near 0.5 V. That imbalance divided by a gain of only about 37 gives the error. At ss_cold and 1.62 V the pair also left its tail under 0.1 V, so the tail current fell to half.

## Cause
In SKY130 the intrinsic gain of these devices at a few microamps and L of 1 to 2 um is low, and a cascode has no room at 1.62 V with an output that must reach 0.15 V.

## Fix
A second stage was added, an nfet_01v8_lvt common source at twice the mirror device and twice its current, so the first stage's output rests at the diode voltage. The loop is compensated by a 1.27 pF Miller capacitor with an 11 kOhm nulling resistor. The pair's wells were tied to the tail to reduce its Vsg. The replica source now sits within 1.5 mV of vcm at every corner, and the loop still holds with its output at 0.152 V (ss_cold, vcm lowered to 0.87 V).
