# OTA headroom: a sweep that kept one point

## What we saw
ota_op printed 77 mV as the least headroom at ss_hot_lowrc, and the ota_headroom row passed at every corner. A one-OTA bench of our own, which saves every device's vds and vdsat before its DC sweep, gave 31 mV for the shunt xsa at ss_hot_lowrc over the same 100 mVpp input.

## Cause
ngspice stores a device parameter such as `@m.xdut.xsa.msky130_fd_pr__nfet_01v8[vds]` as a vector of the sweep only when it is saved before the analysis. Unsaved, it holds the value at the last point (+50 mV at the input), where the shunt of side a has the most room. So the row judged one end of the input range, never the trough.

## Fix
benches/ota_op.sp saves vds and vdsat of every judged device before the sweep and prints sweep_points (11). With the whole sweep, `signoff sim signoff/ifpass.toml ota_op --samples 0` at commit 23458a0 gave:

| Corner | least headroom |
|---|---|
| tt | 61.6 mV |
| ss_cold | 45.2 mV |
| ss_hot | 38.3 mV |
| ff_hot | 71.7 mV |
| ss_hot_lowrc | 31.2 mV |

The shunt at the input's trough sets every one of these. At the crossed corners the same bench (`signoff sim crossings/ifpass_crossings.toml ota_op --samples 0`) gave 39.6 mV at ss with low R and C at -20 C, 87.6 mV at ff with high R and C at -20 C and 56.8 mV at ff with low R and C at 85 C and 1.62 V. runs/crossings.md was made before the fix, so its ota_headroom figures are last-point figures. The row is missed at the three slow corners and stands in signoff/pending. Every earlier figure of ota_headroom in the notes and the review table came from the last point only. The mirror's cascodes, which the row does not judge, leave saturation at some corners too (xpc1 at every corner but ss_cold), and they need a check of their own when the output stage is rebuilt.
