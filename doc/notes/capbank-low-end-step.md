# Capacitor bank: code step at the low end

In a gm-C section f0 is proportional to 1/C, so one code step moves f0 by Cu over the whole node capacitance (bank plus about 0.6 pF of OTA and wiring load). The step is largest at low codes, where the node is smallest. The unit is 0.128 pF drawn (7.84 um square), and the fixed MIM is 5.87 pF (54.03 um square). With the off units' residue the bank is 9.35 pF at code 26, which puts f0 at 20.00 MHz with R_E = 0.8 kOhm.

## Later change

The whole filter carries less parasitic capacitance than the 0.6 pF assumed, so the fixed MIM was resized to 6.01 pF (54.67 um square) to put code 26 at 20.0 MHz (see filter-f0-nominal.md). The figures below are from the first size, 5.87 pF, and were not rerun. The larger node makes every step slightly smaller (by about 1.5 %).

## Open point

The step stays below 1.65 % of f0 only from code 6 up at tt, and from code 7 up with res and cap high. At code 4 it is 1.67 % at tt and 1.73 % at ss with res and cap high (27 C). At the code that the high corner actually needs (9) it is 1.60 %.

| Case | Code for 20.0 MHz | Step 4 to 5 | Step 8 to 9 | Step at the chosen code |
|---|---|---|---|---|
| tt | 26 | 1.67 % | 1.58 % | 1.22 % |
| ss, res and cap high, 27 C | 9 | 1.73 % | 1.62 % | 1.60 % |
| ff, res and cap low, 27 C | 53 | 1.65 % | 1.51 % | 0.93 % |

The cause is the range itself. Covering res_high_po +13.6/-14.8 % and the MIM's +14.5/-13.4 % with codes 4 to 59 needs the switched part to be about a third of the node at code 26, and that sets Cu against the node at code 4. A smaller step at code 4 would need a seventh bit or a range that starts above code 4. The trim row tolerates this, since half a step (0.87 %) is inside the ±1 % after-trim limit, but the margin left for the peak estimate is thin at the slow corner.

## A bank for a 1.55 % step, not yet landed

A smaller unit with a larger fixed part meets a largest step of 1.55 % over the trimmable codes on the schematic. It was built on the bank before the gyrator was scaled, and it waits for that scaling to be applied to it. Unit 104.0 fF (7.05 um square), fixed part 6.44 pF in four 28.20 um squares, switches of 1.8 um a unit in fingers of two units; the capacitance at code 26 is 9.170 pF at tt, within 0.03 % of the old bank's. Any unit from 101.8 to 105.8 fF met both the step and the margin. A capbank bench that measured all 64 codes at 20 MHz (trim sources changed with alter, R_E measured on a copy of its device at 27 C) gave:

| Corner | Largest step, codes 4 to 59 | 20.0 MHz lands at code | Margin |
|---|---|---|---|
| ss_cold (R, C high) | 1.50 % (4 to 5) | 6.8 | 3 codes to 4 |
| ss_hot (R, C high) | 1.50 % (5 to 6) | 6.7 | 3 codes to 4 |
| ff_hot (R, C low) | 1.45 % (4 to 5) | 55.4 | 4 codes to 59 |
| ss_hot_lowrc (R, C low) | 1.44 % (5 to 6) | 56.3 | 3 codes to 59 |

The same bench gave 2.00 % at ss_cold and 1.94 % at ff_hot for the old bank. Drawn and extracted, the new bank still stepped 1.65 % at the bit-4 carry (code 15 to 16) with R and C high, because the bottom-plate collector lines of layout/ifp_section.tcl couple 10 to 18 fF from bit to bit. The old bank's extraction also showed a 1.92 % step from code 7 to 8, not stated before. So the drawn bank needs its collector lines spaced or shielded as well as the new sizes. A trim test of a part whose best code lands 0.9 % off at a 1.55 % step cannot be written, since such a part always has a neighbour code about 0.65 % off; the procedure returns that neighbour.
