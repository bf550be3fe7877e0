# Filter: f0 at the nominal code

## What we saw
The first whole-filter run at tt put f0 at 20.84 MHz at code 26 (+4.2 %, outside function_tt's 3 %). After the OTA's mirrors went to l=1, it moved to 19.44 MHz (-2.8 %).

## Cause
The bank was sized for 0.6 pF of parasitics at each node. The OTAs, the buffer's input and the wiring estimates add less than that, about 0.3 pF. The l=1 mirrors then lowered gm by about 2.6 %.

## Fix
The fixed MIM was resized twice in ip/gen_capbank.tcl, first to 6.29 pF and then to 6.01 pF (54.67 um square). The tran bench now gives f0 within 0.01 % of 20.0 MHz at code 26 at tt.
