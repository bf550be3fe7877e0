# Trim: the step at the slow end of the bank

## What we saw
The trim's budget assumes that one code moves f0 by at most 1.6 %. At ss_cold the trim bench measured f0 at codes 9, 10 and 11 as 20.411, 20.047 and 19.754 MHz (trim_record.csv of the signoff run at commit 70d0041), so the step from code 9 to 10 is 1.81 % and from 10 to 11 is 1.47 %. Half of the larger step is 0.91 %, and with the estimate (0.03 %), the offset between the fitted peak and the -3 dB centre (0.07 %) and the guard band after 25 repeated readings (about 0.05 %) the budget adds to 1.06 %.

## Cause
Two things add. The bank's relative step is Cu over the whole node capacitance, which is smallest at the lowest codes, and the slow corner (high R and C) needs the lowest codes, about 10. On top of that the LSB unit moves the bank by only about 0.91 of the average step there, so the step across the carry from code 9 to 10 is 1.09 times the average. The likely reason is that the off switch's junction and the unit's edge capacitance are a larger share of the smallest unit; we have not separated the two.

## What it does
The procedure never returns such a part outside 1 %: its verification accepts only within 1 % less the guard band and the centre offset. A part at the slow extreme whose best code lands more than about 0.88 % from 20.0 MHz is refused after its repeated readings. At ss_cold itself the chosen code 10 is 0.18 % off, far inside.

## Fix, not taken
A smaller unit capacitor (0.104 pF still reaches codes 4 to 59 at the kit's extremes) would bring the step at the slow end to about 1.5 %, and a binary bank with the LSB sized up by 10 % would take out the carry step. Both change the bank, the drawn section and every row, so they are left for the next revision of the bank, and the refusal band is stated in the datasheet.

## Later change
The bank was rebuilt with a 0.130 pF unit and a larger fixed part, and its drawn lanes were rearranged so that the small bits keep less wiring (capbank-low-end-step.md). On the extraction at 27 C its largest step is now 1.48 %, at the carry from code 15 to 16, and the 20 MHz code at the slow extreme is 7.1. A best code then lies at most 0.74 % off, and the budget adds to 0.89 %, so no part is refused for the step.
