# OTA: noise of the shunts and output copies

## What we saw
The first whole-filter noise run gave 426 uV input-referred at tt against the specification's 250 uV. The per-device table of the .noise run showed the 1:0.5 output copies and the shunts on top, and flicker noise alone made 241 uV of the 319 uV at the output.

## Cause
The shunts (w=20 l=0.25) and copies (w=10 l=0.25) were kept short so that their shared gate node stayed light and the local loop fast. Their gate area was 2.5 to 5 um2, so flicker noise reached well into the 1 to 40 MHz band. Their channel noise is also large, because the copies pass their own noise current to the output one for one and carry half the signal's bias current.

## Fix, and what is still open
Both now have l=1 at four times the gate area. The input-referred noise dropped to 271 uV at tt, with 99 uV of flicker at the output. The price is a slower gate node, so the excess phase of gm at 20 MHz rose from 2.0 to 3.7 deg at tt, which R_z now cancels. The row stays open. The OTA's noise factor in ota_stab is 12 (input noise over R_E's own), against a budget of 5, because the channel noise of the copies and shunts is set by their gm at 125 and 250 uA.
