# Startup bench: judging the sections, not only the output

## What we saw
The old startup bench ramped the supply and measured only how long vout took to settle within 30 mV of 0.9 V. The buffer's input is AC-coupled and its level loop holds vout at 0.9 V whatever x and y do, so a dead or latched gyrator passed. The driven copy cascodes of doc/notes/ota-cascode-bootstrap.md showed it: the filter found a second state at ss_cold that only the function row saw.

## What the bench judges
benches/startup.sp first takes the operating point, which every other bench starts from, and its AC response from 10 to 35 MHz. Then it ramps every supply and reference from 0 in 1 us (the `ramp` parameter) with no initial solution (uic), reads the state 14 us after the ramp, and adds a 20 mVpp tone at the AC peak for the last 1.6 us.

| Figure | Row | Limit | What it catches |
|---|---|---|---|
| settle_us | startup (locked) | ≤ 20 us | output outside 30 mV of 0.9 V; printed only if the output is inside at the read time |
| level_err_mv, four values | startup_level | ±50 mV | x1, y1 against vcm1 and x2, y2 against vcm2, averaged over the last 0.5 us before the tone |
| idd_err_pct | startup_current | ±5 % | supply current against the operating point's, which is tran's idle current at the same corner |
| vout_err_mv | startup_out_level | ±30 mV | output level against 0.9 V |
| tone_err_db | startup_tone | ±1 dB | the tone's fundamental, over whole periods from 1.2 us after its start, against the AC gain at the same frequency |

tests/startup/startup.test runs the deck on stand-in filters from tests/cases/startup, with set levels, a supply current 10 % above the operating point's, a transient gain twice the AC gain, an output that never settles and a missing node.

The read time is set by the buffers' vbp filter (537 kOhm and about 6 pF, 3.4 us at tt), which brings their current up last. At 8 us the supply current was still 11 % short at ss_cold, at 14 us it is 2.7 % short. A working filter reads a few mV at x and y, while a latched one reads hundreds of mV, half the current and a tone 30 dB down, so the limits are wide of both.

Every measure starts at a value it cannot return, and the figures are printed only when none is left there, because a failed measure keeps its old value. The tone's level is subtracted before the Fourier sums: the window's ends fall between samples, and the 0.9 V level leaking into the sums moved the gain by 0.8 dB at ss_cold before.

A run takes 96 to 138 s a corner on the extracted section, against 114 s at tt for the old 30 us bench. The ramp is the deck's `ramp` parameter, so `--at ramp=100u` runs a slow ramp; the read time counts from the ramp's end, and a 100 us ramp takes about 7 minutes at ss_cold and 17 at ff_hot, so it stays out of CI.

## Figures
`signoff sim signoff/ifpass.toml startup --samples 0 -j 2` at commit 0b244bf, extracted section (the same figures again at ab37590):

| Corner | settle_us | level_err_mv | idd_err_pct | vout_err_mv | tone_err_db |
|---|---|---|---|---|---|
| tt | 2.70 | -1.86 to 2.36 | -1.13 | 0.23 | -0.04 |
| ss_cold | 5.82 | -0.54 to 0.43 | -2.69 | 2.88 | -0.06 |
| ss_hot | 3.26 | -1.21 to 1.73 | -2.52 | 0.85 | 0.02 |
| ff_hot | 2.38 | -10.3 to 12.9 | -0.37 | -0.98 | -0.02 |
| ss_hot_lowrc | 2.85 | -0.83 to 1.04 | -0.33 | -1.17 | -0.22 |

At the crossed corners (`signoff sim crossings/ifpass_crossings.toml startup --samples 0 -j 2`, commit 0b244bf) every row is met:

| Corner | settle_us | level_err_mv | idd_err_pct | vout_err_mv | tone_err_db |
|---|---|---|---|---|---|
| ss_cold_lowrc | 3.29 | -0.43 to 0.35 | -0.30 | 1.00 | -0.23 |
| ff_cold_highrc | 3.51 | -3.07 to 4.36 | -2.68 | 2.36 | -0.08 |
| ff_hot_lowrc_lowv | 1.63 | -7.97 to 10.2 | -0.38 | -0.75 | -0.13 |

With a 100 us ramp (`--at ramp=100u`, commit 0b244bf) the output is inside its band before the ramp ends, so settle_us reads 0:

| Corner | settle_us | level_err_mv | idd_err_pct | vout_err_mv | tone_err_db |
|---|---|---|---|---|---|
| ss_cold | 0 | -0.55 to 0.44 | 0.00 | 0.78 | -0.05 |
| ff_hot | 0 | -10.3 to 12.9 | 0.00 | -1.31 | -0.04 |

## A section in a wrong state
The driven-cascode OTA of the earlier attempt (xoa and xob with their gates on inp and inn, body at vss, w=50, no start-up device) was run on a scratch copy of the configuration with the schematic section. It latches with x low and y high in both sections, and the locked row alone still passes:

| Corner | settle_us | x1, y1 from vcm1 | x2, y2 from vcm2 | idd_err_pct | tone_err_db |
|---|---|---|---|---|---|
| tt | 5.29 | -683, +605 mV | -697, +900 mV | -40.8 | -29.6 |
| ss_cold | 7.38 | -724, +704 mV | -736, +728 mV | -42.4 | -28.5 |

vout_err_mv was 0.68 and 4.35 mV, so the output level row passes as well. startup_level, startup_current and startup_tone fail.
