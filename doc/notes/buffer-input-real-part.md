# Buffer input: negative real part

## What we saw
With a 200 kOhm gate bias resistor, the parallel resistance seen from `in` at 20 MHz was -1.0 MOhm at ff_hot and only +0.86 MOhm at ss_cold.

## Cause
A source follower with a capacitive load has a negative input conductance of about -w^2 Cgs CL / gm. For the 400/0.7 um follower with 1 pF and its own well and drain load, this is near -5 to -6 uS at 20 MHz. A negative part at x would raise the section's Q.

## Fix
The bias resistor was lowered to about 120 kOhm (w=0.35, l=119.4), which adds +8.3 uS. The parallel resistance at 20 MHz is now +216 to +503 kOhm over corners (scratch runs with nominal resistors and capacitors), above the 103 kOhm limit. The high-pass corner with the 3.9 pF coupling capacitor moves to about 340 kHz, far below the band. The resistor's noise current is 3 % of R1's in power.
