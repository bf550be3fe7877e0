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
