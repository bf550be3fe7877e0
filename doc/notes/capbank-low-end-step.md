# Capacitor bank: code step at the low end

The bank is a fixed MIM of 8.05 pF (five 28.20 um squares) and six binary bits of a 0.130 pF unit (7.90 um square), each unit switched to bot by one 2.0 um finger of nfet_01v8. At tt the bank holds 11.459 pF at code 26, within 0.04 % of the bank before it (11.464 pF), so the code that lands 20.0 MHz at tt stays at 26. In a gm-C section f0 is proportional to 1/C, so one code moves f0 by a unit over the whole node capacitance, and the step is largest at the low codes. Those are the codes that a part with high R and C needs. The aim is a largest single step of 1.55 %, carries included, over codes 4 to 59 at both MIM extremes, while a 27 C trim at the kit's extremes still lands at code 6 or above and 57 or below.

Compared with the first bank (0.160 pF unit, 7.25 pF fixed) the unit is 19 % smaller and the fixed part takes its place. These are the sizes of the 10 pF study below, scaled by 1.25 with the gyrator.

## How the steps are measured

benches/capbank.sp drives one section through R_d into its buffer and steps the trim sources through all 64 codes. At each code f0 is where the phase of v(x) crosses zero, found by a coarse sweep and placed by a fine one on a 0.01 % grid. Every measure starts from zero and a code without a crossing stops the bench from printing any step. It prints the step across every carry as a percentage of f0, the largest over codes 4 to 59, the code that lands 20.0 MHz (interpolated in ln f0) and its margin to codes 4 and 59. The bank alone at code 26 is printed as well (c_bank26_pf).

In signoff/ifpass.toml the section is its extraction; `--schematic` gives the schematic. The trim runs at 27 C, and signoff refuses a deck that sets its own temperature, so the figures below come from

```
signoff sim signoff/ifpass.toml capbank --samples 0 --at temp=27 -j 2
signoff sim signoff/ifpass.toml capbank --samples 0 --at temp=27 -j 2 --schematic
```

A corner takes about 90 s on the extraction and 15 s on the schematic. At 27 C ss_cold and ss_hot are the same models and supply, so they print the same figures.

## Figures at 27 C

| Corner | Largest step, schematic | 20 MHz code, schematic | Largest step, extraction | 20 MHz code, extraction | Margin on the extraction |
|---|---|---|---|---|---|
| tt | 1.44 % (4 to 5) | 29.4 | 1.48 % (15 to 16) | 26.3 | |
| ss_cold, ss_hot (R, C high) | 1.47 % (4 to 5) | 9.9 | 1.48 % (15 to 16) | 7.1 | 3.1 codes to 4 |
| ff_hot (R, C low) | 1.39 % (4 to 5) | 58.4 | 1.47 % (15 to 16) | 55.3 | 3.7 codes to 59 |
| ss_hot_lowrc (R, C low) | 1.38 % (4 to 5) | 58.6 | 1.47 % (15 to 16) | 55.7 | 3.3 codes to 59 |

The schematic lands about three codes higher than the extraction at every corner, because the fixed part leaves about 0.4 pF a node to the drawn wiring (section-drawn-f0.md). On the schematic the fast extremes therefore keep only 0.4 to 0.6 code to 59. The rows simulate the extraction, where both ends keep more than three codes. No fixed part gives two codes on both views, since a unit large enough for that steps more than 1.55 %.

At the corners' own temperatures the extraction steps at most 1.48 % at ss_cold (-20 C, 20 MHz at code 9.2) and 1.46 % at ff_hot (85 C, code 50.8), both from code 15 to 16 (`signoff sim signoff/ifpass.toml capbank --corner ss_cold --samples 0`, and the same at ff_hot).

The schematic's steps fall smoothly with the code. On the extraction the carries still stand out, though much less than before. At ss_cold the steps around code 15 are 1.16 % (14 to 15), 1.48 % (15 to 16) and 1.20 % (16 to 17), and the smallest step, 0.75 % from 55 to 56, lies at the other end.

## The drawn bank

An off bit hangs from the node through its units, and its bottom-plate wiring to vss and to the bits that are on stays at the node. When that wiring is the same for every bit, the small bits lose a larger share of their weight than the large ones, so a carry into bit 4 or 5 steps further than the codes around it. The first bank's extraction stepped 1.96 % at tt from code 15 to 16 and 2.01 % from 3 to 4, against 1.59 % and 1.96 % on its schematic.

Extracting the layout with parts of the wiring removed showed where the charge sits. The met2 lanes that take each column's bottom plates down to the collector lines held most of it (14 fF on bit 0 alone), the met1 collector lines little once the switches sat near the middle. Three changes to layout/ifp_section.tcl took the carries down:

| Change | Largest step at ss_cold, extraction | At ff_hot |
|---|---|---|
| switches from the middle outwards, collector lines 1.5 um apart, lanes 1.6 um apart | 1.60 % (15 to 16) | 1.61 % (15 to 16) |
| bits 0 to 3 stacked upwards by weight in the middle column | 1.48 % (15 to 16) | 1.47 % (15 to 16) |

The wiring of each bottom-plate net in bank a, without its coupling to its own top plate, from the extracted netlist:

| Bit | Units | First bank | As built | As built, a unit |
|---|---|---|---|---|
| 0 | 1 | 32.0 fF | 13.6 fF | 13.6 fF |
| 1 | 2 | 42.1 fF | 18.8 fF | 9.4 fF |
| 2 | 4 | 52.3 fF | 29.1 fF | 7.3 fF |
| 3 | 8 | 102.4 fF | 66.2 fF | 8.3 fF |
| 4 | 16 | 104.1 fF | 84.3 fF | 5.3 fF |
| 5 | 32 | 166.1 fF | 152.4 fF | 4.8 fF |

Bits 0 to 3 still carry more a unit than bits 4 and 5, which is the 15 to 16 carry that remains.

The middle column of each bank now holds a dummy, bit 0, bit 1, bit 2 and half of bit 3 from the bottom up. Every bit has as many units in each column left of the middle as in the column as far to its right, so its centroid lies on the middle column, and bits 3 to 5 lie within one row of the centre in height. The banks stay interleaved column by column within one ring of dummies. Bits 0 to 2 are no longer point-symmetric. Bit 0's centroid lies about 47 um below the array's centre, and even a MIM gradient of 0.1 % over 100 um would move it by 0.05 % of a unit, far less than the lanes did. The array rises where the taller fixed part would leave R_z too little room below it. The section measures 199.7 x 246.6 um (49,248 um2), DRC is zero in KLayout and Magic, LVS matches and section_f0_tt is +0.40 % (`signoff run signoff/ifp_section.toml`).

## Trim

With a largest step of 1.48 % the best code of any part lies within 0.74 % of 20.0 MHz. The trim's budget is then 0.74 % + 0.03 % (estimate) + 0.07 % (centre offset) + 0.05 % (guard band after 25 readings at 0.1 dB) = 0.89 %, within 1 %. The test verify-coarse-step in tests/trim/trim.test trims a part half a 1.55 % step off, and it is returned after its repeated readings. A best code 0.9 % off needs a step of 1.8 % or more, and the procedure refuses it by its own budget (0.90 % + 0.07 % + 0.05 % is over 1 %). Its test, verify-coarse-0.9, is a listed miss in tests/misses.

Through ngspice on the extraction the trim bench chose code 7 at ss_cold (+0.36 % after trim) and code 56 at ff_hot (-0.37 %), three codes inside the range at both ends (`signoff sim signoff/ifpass.toml trim --corner ss_cold,ff_hot --samples 0 -j 2`). It fits the peak where the capbank bench reads the phase, so its codes sit about half a code from those in the table.

## Earlier study at 10 pF

Before the gyrator was scaled by 1.25, the bank had a 0.128 pF unit on a 10 pF node. Its step stayed below 1.65 % only from code 6 up at tt, and at the slow extreme it was 1.73 % from code 4. A schematic study found that a unit of 101.8 to 105.8 fF with a fixed part of 6.44 pF met 1.55 % with three codes of margin. The bank above is that study scaled by 1.25. The same study's extraction showed the collector lines of the first layout coupling 10 to 18 fF from bit to bit, which started the layout work above.
