# Trim bits had no effect in the stand-in filter

## Symptom

The first trial of the trim bench stopped at its slope check with a slope of exactly zero. The
gains at codes 26 and 34 were identical to the last digit, and the peak sat near 30.6 MHz, which is
where the fixed MIM capacitor alone puts it.

## Cause

The stand-in ifpass switched its binary-weighted bank capacitors with ngspice voltage-controlled
switches (`S` elements, `sw` model). In ngspice-45 such a switch conducts in the operating point but
is open in `.ac`. We confirmed this with a two-element deck: 1 kOhm to 10 pF through a switch held
on by 1.8 V gives 0.0 dB at 20 MHz instead of about -4 dB.

## Fix

Each bit is now a behavioural conductance, linearised at the operating point like any other element:

```
Bx1 x bx1 I = V(x,bx1) * (1e-9 + 1 / (1 + exp(-50 * (V(trim1) - 0.9))))
```

With it the stand-in moves by one code per 0.124 pF as intended, and the trim lands within 0.5 %
at every corner. Note that `sw` switches should not be used in any AC model of the banks.
