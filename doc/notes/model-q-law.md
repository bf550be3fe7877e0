# Model: how Q and gain follow the code

## What we saw
The model bench characterises one extracted section at codes 10 and 42 and lets the model find code 26 by its trim law. At tt the section's Q was 5.20 at code 10, 4.22 at code 26 and 3.76 at code 42, and its gain at f0 1.131, 0.921 and 0.822. A Q and a gain taken linear in the code between codes 10 and 42 put code 26 at Q 4.48 and gain 0.976, 6 % too high on both, although f0 itself followed 1/f0 linear in the code to 0.025 %.

## Cause
The OTAs' lag at f0 grows in proportion to f0, while the lead of R_z is atan(R_z/R_E) at every code, so what remains of the lag cancels a part of the section's loss that grows with f0. 1/Q is then linear in f0, not in the code, and the gain at f0 is the section's fixed loss ratio times Q. At tt the line through codes 10 and 42 gives 1/Q within 0.16 % and gain/Q within 0.05 % at code 26.

## Fix
models/ifpass.sv takes 1/Q and GAIN/Q linear in f0 between the two characterised codes, and its testbench holds the closed form to the same law (a Q linear in the code fails two of its checks at code 17). The model bench then gave model_f0 = -0.05 % at tt, with the section's own law error at -0.025 % (`signoff sim signoff/ifpass.toml model --corner tt`). The bench now characterises the section 12 codes either side of the code of a 27 C trim, so that the law bridges a narrower span around the code in use.

## Distortion
The section's HD2 rises 9.1 dB for each doubling of the level at tt (-43.3 dBc at 100 mVpp, -34.2 dBc at 200 mVpp), where a fixed quadratic term gives 6 dB. The fit takes the geometric mean of the two levels' estimates, so the model's error is shared between them: the model printed -42.1 and -36.2 dBc for the whole filter at tt, against the thd bench's -43.9 and -35.4 dBc. A higher-order term would follow the transistors more closely; the model keeps the two terms of its plan, and the datasheet gives the difference.
