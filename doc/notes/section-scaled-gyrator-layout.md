# Section layout: the gyrator scaled by 1.25

## What we saw
With every capacitance of the section 1.25 times larger and R_E, R1 and R_z 1/1.25 as large, the first layout failed in two ways. LVS found each bank switch of two or more fingers narrower than in the schematic (w=5 in two fingers drawn as 4), and Magic's DRC flagged the poly half of R_z at l=0.5 (xhrpoly width, P+ poly.1a). With R_z's nfet in 20 fingers of 18 um, the R_z stack under fixed part b also reached the lines below it and shorted ybot to vss.

## Cause
layout/ifp_section.tcl divided a switch's width by its finger count with Tcl's integer division whenever both were written as integers in the netlist, which the old widths (2 um a finger) never showed. The kit's generator takes l=0.5 for res_high_po at w=5.73 um, but the drawn resistor then breaks the poly implant rule. The fixed part grew from four to five squares, so the gap below it that holds R_z shrank from about 41 to 26 um.

## Fix
The script divides in floating point. R_z's poly half stays at l=0.6, and its nfet half takes the rest of R_z in 30 fingers of 11 um, the old finger height, so the stack fits the smaller gap. R_z is 94 Ohm at tt, 41 Ohm of it the nfet. DRC is zero in KLayout and Magic and LVS matches 182 devices (`signoff run signoff/ifp_section.toml`, commit 2d3b59a).
