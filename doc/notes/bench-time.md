# Bench time of the signoff run

CI runs `signoff run signoff/ifpass.toml` on 8 cores and must finish within 30 minutes. It took 36 to 40, and almost all of that was the spec stage, which is bound by core-seconds. The thd bench alone took about 9900 of them (15 runs of 615 to 730 s). We cut the time of the thd, model and startup benches without changing what a row measures or how it is judged. The tran bench is left as it was.

## How the figures were taken
Each bench was run at tt and ff_hot, one corner a run, before and after its change:

```
signoff sim signoff/ifpass.toml BENCH --corner CORNER --samples 0 --out build/NAME
```

Two runs went at once on a machine shared with other work, so the seconds below scatter by 20 % or more. A lever was tried first on the transient alone: the deck of the run folder with the lever edited in, rerun by ngspice with the run's own start-up file (`SPICE_USERINIT_DIR=build/NAME/spice`). Without that file ngspice loses the hsa compatibility mode, and the operating point moves by 1.4 mV at vout, which moved vout_mvpp by 0.2 % at ff_hot. A change was accepted when thd_dbc, hd2_dbc, hd3_dbc and their 200 mVpp figures moved by less than 0.1 dB and vout_mvpp by less than 0.2 %. For startup each figure had to stay within a tenth of its limit's width.

## Solver
Every deck ran with Sparse 1.3, although ngspice-45 is built with KLU and takes it by default. Any `.option` line without `klu` selects Sparse, and signoff's header carries `.option seed=1 reltol=1e-4`. KLU can therefore not go into the [spice] table, because the noise bench needs Sparse. It is set by `option klu` in the benches' control lines, for the transients only. On the thd bench's 100 mVpp tone at tt with a 0.2 ns step, KLU took 62 s against 79 s for Sparse, run one after the other (a second Sparse run took 79 s again, and a second KLU run fell into an overload and took 274 s).

## thd
The bench now analyses 10 periods instead of 20 after the same 1 us of settling, with a time step of 0.3 ns instead of 0.1 ns, KLU and only vout saved. The 27 C trim and the f0 sweep are unchanged and take about 80 of the 190 s, the two tones about 110.

| Corner | Commit | Seconds | thd | hd2 | hd3 | vout (mVpp) | thd200 | hd2 200 | hd3 200 | vout200 (mVpp) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | f888ec9 | 516 | -51.501 | -51.534 | -72.753 | 93.613 | -44.606 | -44.859 | -57.179 | 201.021 |
| tt | e4e74dd | 194 | -51.503 | -51.536 | -72.776 | 93.603 | -44.615 | -44.867 | -57.194 | 200.983 |
| ff_hot | f888ec9 | 574 | -45.203 | -45.214 | -70.878 | 112.125 | -33.599 | -33.740 | -49.616 | 270.218 |
| ff_hot | e4e74dd | 188 | -45.214 | -45.226 | -70.936 | 112.116 | -33.636 | -33.778 | -49.643 | 269.949 |

The distortion figures are in dBc. The largest moves are hd3 at 100 mVpp and ff_hot, 0.058 dB, where HD3 lies 71 dB below the tone, and vout200 at ff_hot, 0.10 %.

The other corners and two mismatch samples were checked against the last CI run (`signoff run` at 62ac46b, whose ip/ and benches/ are those of f888ec9, and whose tt and ff_hot figures are those of the f888ec9 runs to the last digit). ss_cold ran at e4e74dd and the others at cd2c7e5, which differs from it only by this note, with `signoff sim signoff/ifpass.toml thd --corner CORNER --samples 0` and, for the samples, `--corner tt --samples 2 -j 1`.

| Run | Seconds in CI, 8 at once | Seconds | Largest move in dB | vout, vout200 |
|---|---|---|---|---|
| ss_cold | 615 | 193 | hd3 -0.036 | -0.008 %, -0.011 % |
| ss_hot | 731 | 169 | hd3 -0.030 | -0.011 %, -0.036 % |
| ss_hot_lowrc | 724 | 160 | hd3 200 -0.020 | -0.012 %, -0.046 % |
| tt sample 1 | 659 | 280 | hd3 200 -0.018 | -0.011 %, -0.022 % |
| tt sample 2 | 621 | 297 | hd3 -0.018 | -0.010 %, -0.022 % |

The two samples ran beside other runs of ours, up to three at once, and took longer than the corners. The ss_cold run read thd -62.489, hd2 -62.870, hd3 -73.299 and thd200 -51.184 dBc against -62.477, -62.861, -73.263 and -51.170 in CI.

### Levers
The settling and the number of periods were judged on the waveforms of the f888ec9 runs, read again over shorter windows by the reader's method. The output does not settle with the sections' 70 ns, because the buffers' level loops and the vcm filters are slower. At ff_hot the 200 mVpp amplitude over one period is 269.7 mVpp at 1.07 us, 270.4 mVpp at 1.58 us and 270.4 mVpp at 1.98 us.

| Window | Worst move, tt | Worst move, ff_hot | Verdict |
|---|---|---|---|
| 1 us settling, 10 periods | hd3 -0.011 dB | hd3 -0.065 dB, vout200 -0.063 % | taken |
| 1 us, 5 periods | hd3 -0.020 dB | hd3 -0.128 dB | rejected |
| 0.8 us, 10 periods | hd3 -0.069 dB | hd3 +0.243 dB, thd200 -0.111 dB, vout200 -0.319 % | rejected |
| 0.8 us, 20 periods | hd3 -0.032 dB | hd3 +0.180 dB | rejected |
| 0.5 us, 20 periods | hd3 -1.011 dB | hd3 +2.457 dB, vout200 -1.05 % | rejected |

With the 10-period window, the time step and the solver were tried on single tones of 1 us plus 10 periods. The moves are against the bench's figures at f888ec9, and the seconds are those of the 100 mVpp and the 200 mVpp tone. The bench's own 20-period tones took 224 and 201 s at tt, 254 and 216 s at ff_hot.

| Transient | Seconds at tt | Seconds at ff_hot | Worst move, tt | Worst move, ff_hot | Verdict |
|---|---|---|---|---|---|
| Sparse, 0.1 ns | | 187 | hd3 -0.011 dB | hd3 -0.065 dB | |
| KLU, 0.1 ns | 125, 136 | 153, 155 | the same to 0.001 dB | the same to 0.001 dB | |
| Sparse, 0.2 ns | 92, 120 | 99, 108 | hd3 -0.027 dB | hd3 -0.070 dB, vout200 -0.077 % | |
| KLU, 0.2 ns | 93, 78 | 74, 65 | hd3 -0.027 dB | hd3 -0.070 dB, vout200 -0.077 % | passes |
| KLU, 0.3 ns | 45, 40 | 122, 48 | hd3 -0.023 dB | hd3 -0.058 dB, vout200 -0.100 % | taken |
| KLU, 0.4 ns | 49, 32 | 33, 36 | hd3 -0.029 dB | hd3 -0.106 dB | rejected |
| KLU, 0.4 ns, 15 periods | 34, 39 | 35, 49 | hd3 +0.090 dB | hd3 -0.046 dB, vout200 -0.093 % | rejected |

The 122 s at ff_hot was taken while the machine was overloaded. HD3 at 100 mVpp, 71 to 73 dB below the tone, is the figure that each lever moves first, and it moves by a few hundredths of a dB from one step to the next without a trend. Thinning the f888ec9 waveforms to 0.4 ns moves the figures by at most 0.013 dB and 0.03 %, and a four-point interpolation in the reader takes that away. The rest of the 0.4 ns step's move comes from the integration, so a better reader would not rescue that step, and benches/thd_reader.tcl is unchanged.

## model
The section's two tones run with KLU and a 0.2 ns step instead of Sparse and 0.1 ns, with only out saved. Their 0.5 us of settling and 20 periods stay. Read over other windows, the section's HD3 moves by up to 0.5 dB (0.5 us and 10 periods at ff_hot), and a window of 0.6 us and 8 periods that passed at tt and ff_hot moved HD3 by 0.19 dB at ss_hot_lowrc in the waveforms of the last CI run (62ac46b), so the window was left alone.

| Corner | Commit | Seconds | section hd2, hd3 | section hd2, hd3 at 200 mVpp | a2, a3 | model thd, hd2, hd3 | model thd, hd2, hd3 at 200 mVpp |
|---|---|---|---|---|---|---|---|
| tt | f888ec9 | 147 | -51.644, -72.278 | -45.328, -57.395 | 0.70965, -5.3896 | -51.556, -51.598, -71.681 | -45.467, -45.625, -59.953 |
| tt | e4e74dd | 81 | -51.642, -72.300 | -45.331, -57.401 | 0.70957, -5.3811 | -51.557, -51.599, -71.694 | -45.469, -45.626, -59.966 |
| ff_hot | f888ec9 | 166 | -45.846, -71.411 | -37.431, -54.960 | 1.7018, -7.1148 | -44.099, -44.114, -68.797 | -38.068, -38.122, -57.150 |
| ff_hot | e4e74dd | 83 | -45.849, -71.406 | -37.435, -54.965 | 1.7011, -7.1153 | -44.102, -44.117, -68.796 | -38.071, -38.125, -57.149 |

f0_err_pct, the f0s, section_q and section_gain_db do not come from the tones and read the same (0.0201 % at tt, -0.0955 % at ff_hot).

## startup
The ramp's end and the read time are now computed once, before the transient, and carried in `set` variables (tramp, tread) as tstop is. The transient runs under KLU, while the operating point and the AC sweep that the figures are judged against stay on Sparse. With KLU for the whole deck the operating point moved the AC peak at ff_hot from 26 to 25.5 MHz (the sweep steps 0.5 MHz), and tone_err_db went from -0.494 to +0.230 dB, more than its tenth of 0.2 dB. The 14 us read time is set by the buffers' vbp filter (doc/notes/startup-bench.md) and was not touched, nor the 2 ns step that the tone's Fourier sums read.

| Corner | Commit | Seconds | settle_us | level_err_mv | idd_err_pct | vout_err_mv | tone_err_db |
|---|---|---|---|---|---|---|---|
| tt | f888ec9 | 72 | 3.7845 | -2.0114 to 2.5408 | -0.8857 | 0.2032 | -0.01955 |
| tt | e4e74dd | 75 | 3.7845 | -2.0114 to 2.5408 | -0.8857 | 0.2032 | -0.01955 |
| ff_hot | f888ec9 | 89 | 2.8258 | -10.487 to 13.005 | -0.2640 | -0.993 | -0.49423 |
| ff_hot | e4e74dd | 85 | 2.8258 | -10.487 to 13.005 | -0.2640 | -0.993 | -0.49423 |

Every figure is the same to the printed digits, and tone_err_db differs in the seventh. The signoff runs in the table scatter more than the gain. Run one after the other on the tt deck of the f888ec9 run, the deck took 64 s with the transient under KLU against 77 s under Sparse, and a second pair fell into an overload (150 s against 292 s).

## tran
KLU for the transient of benches/tran.sp gave the same figures to every printed digit at tt and ff_hot, but no clear gain: four Sparse runs of the tt deck took 40 to 53 s and four KLU runs 34 to 63 s. The deck was left as it was.

## What was not run
The thd bench was run at every corner and at tt samples 1 and 2, the model and startup benches at tt and ff_hot only. Neither the faults nor a whole `signoff run` were run. ota_stab and the trim bench were not touched. From the ratios above (thd 0.35, model 0.51, startup 0.83 from the paired runs) the spec stage should need about 3500 core-seconds for thd, 360 for model and 440 for startup, so about 7500 in all with tran, trim and ota_stab as they were. The startup_device_off and model_trim_bits faults rerun the startup and model benches at every corner, so the faults' time drops as well.
