# Section: f0 of the drawn section

## What we saw
The first extraction of the drawn section put its f0 at the nominal code 2.39 % under 20.0 MHz in benches/section.sp, where the schematic gave +1.62 %. The whole filter would have moved by the same 4 %, near the edge of function_tt.

## Cause
Each of x and y carries about 0.28 pF of extracted wiring. Most of it is the bottom plates of bit 5, which are off at code 26 but still hang from the top plates through their own capacitance to the substrate, and some is met4 over the bottom plates that Magic counts although capm shields it. The first layout was at -7.8 %, before the wiring was cut back and the MIM top-contact strip was narrowed.

## Fix
The fixed MIM went from 6.01 pF (one 54.67 um square, now four squares of the same total) to about 5.8 pF (a 53.7 um square, split the same way), so that the parasitic takes the place of the capacitance removed. `signoff run signoff/ifp_section.toml` gives section_f0_tt = -0.26 % on the extraction, and the whole filter's function_tt is -0.24 %. The trim codes at the kit's extremes moved from 11 and 51 to 10 and 50.

## Note
The extraction keeps every finger as its own device, so a transient of the whole filter runs about ten times slower than the schematic (load time of the BSIM4 models). The thd bench settles for 1 us instead of 2 us, which is still 14 time constants of a section.
