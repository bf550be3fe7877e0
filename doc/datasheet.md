# sokol-ifpass: 20.0 MHz IF bandpass filter, SKY130

sokol-ifpass is a hard macro for the IF chain of a low-power radio: a fourth-order gm-C bandpass filter centred at 20.0 MHz with about 3 MHz of bandwidth, on SKY130 (sky130A), from a single 1.62 to 1.98 V supply over -20 to 85 C. It is trimmed once in production, at 27 C, by a 6-bit code on six static pins, and holds its centre within ±5 % over temperature after that. There is no logic on the macro.

## How it works

Two identical second-order sections are cascaded, each followed by a PMOS source-follower buffer. In a section the input resistor R1 feeds node x, where a MIM capacitor bank C1 sits in parallel with a grounded gyrator inductor, made of two OTAs and a second bank C at node y. The section's centre frequency is f0 = 1/(2π R_E C) and its Q is R1'/R_E, where R1' is R1 plus the driving resistance, so Q sits near 4.3 and the cascade's -3 dB bandwidth near 0.64 f0/Q = 3 MHz.

Each OTA is a linear degenerated transconductor. Its inputs are flipped voltage followers, whose local feedback holds the followers' gate-source voltages constant, so the whole input appears across the degeneration resistor R_E and gm = 1/R_E. R_E is res_high_po in three short segments and R1 twelve of the same segment, so Q tracks over process and the segments' contact heads, which have no temperature coefficient in the kit's model, hold the drift within 4 %, and f0 rests on R_E and the MIM capacitance alone. Those move by up to ±25 % between the kit's corners, which the trim takes out: each bank has a fixed MIM and six binary units (0.130 pF unit) switched to vss by nfet_01v8 switches, and all four banks take the same code.

The OTAs lag 4 to 6 degrees at 20 MHz, which would raise each section's gain by about 1.4 dB a degree. The bank at y returns to vss through R_z, whose zero cancels the lag after trim. After trim the lead is atan(R_z/R_E), and the lag grows by about 40 % from -20 to 85 C, so R_z is made of devices that rise with temperature faster than R_E: a triode nfet_01v8_lvt gated by the bias line vbn (46 Ω at tt) and a p+ diffusion resistor (66 Ω), which also follows R_E over the resistor corners.

```
 vin ── R1 ─┬─ x1 ── buf1 ── b1 ── R1 ─┬─ x2 ── buf2 ── vout
            │                          │
   bank C1 ─┤ ota1: x1 -> y1  bank C1 ─┤ ota1: x2 -> y2
            │ bank C at y1, R_z        │ bank C at y2, R_z
            │ ota2: y1 -> x1 (-gm)     │ ota2: y2 -> x2 (-gm)
 trim0..trim5 ── all four banks
 iref, vref ── bias ── vcm1, vcm2, vbn, vbp, vcn, vcp ── sections and buffers
```

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | |
| vin | input | 0.9 V DC, 100 mVpp nominal, 200 mVpp at most | rated from a source of about 290 Ω, the buffer's own output resistance, so both sections see the same drive |
| vout | output | 0.9 V DC | rated into 1 pF and 20 kΩ to 0.9 V |
| vref | input | 0.9 V, no DC current | the signal ground, filtered on the macro into one vcm per section |
| iref | input | 10 µA into the pin | every bias current is mirrored from it |
| trim0 (LSB) to trim5 | input | 0 or vdd, static | the trim code, 0 to 63, nominal 26. Hold code 26 until the trimmed code is loaded. |

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| trim | once, at 27 C. The code that it returns lies in 4 to 59. |
| source resistance at vin | 290 Ω (as rated) |
| load at vout | 1 pF and 20 kΩ to 0.9 V |
| reference current | 10 µA |

## Performance

Every figure below comes from one run, `signoff run signoff/ifpass.toml` in the work tree at commit da45837, which left its table in build/signoff/ifpass/spec/table.md and values.csv (23 of 26 rows met, SIGNOFF OPEN with the three missed rows in signoff/pending). The transistor rows simulate the drawn section's extracted netlist (capacitance only) with the buffers and the bias block from their schematics; signoff's own table says "on the schematic" beside every row because of those schematic blocks. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, R and C high), ss_hot (ss, 1.62 V, 85 C, R and C high), ff_hot (ff, 1.98 V, 85 C, R and C low), ss_hot_lowrc (ss, 1.62 V, 85 C, R and C low), tt_hot_1v98 (tt, 1.98 V, 85 C) and ss_hot_1v98 (ss, 1.98 V, 85 C, R and C high). The gain and bandwidth after trim are judged at -20, 27 and 85 C at each corner's supply, and the figures at tt list those three. Mismatch is ten fixed-seed samples at tt.

| Figure | Limit | tt | Worst of the seven corners | Mismatch, worst | Netlist |
|---|---|---|---|---|---|
| f0 after a 27 C trim | within ±1 % | -0.37 % | +0.13 % (ss_hot_lowrc), -0.19 % (ss_hot_1v98) | -0.45 % | extracted |
| trim code | 4 to 59 | 27 | 7 (ss_cold, ss_hot) to 57 (ss_hot_lowrc) | | extracted |
| f0 drift after trim, at -20 C and 85 C | within ±5 % | +1.85 %, -2.47 % | -3.14 % (ss_cold, ss_hot), +2.16 % (ff_hot) | | extracted |
| -3 dB bandwidth after trim, at -20, 27 and 85 C | 2.0 to 4.0 MHz | 3.06, 2.92, 2.70 MHz | 2.68 MHz (ff_hot, 85 C), 3.12 MHz (ff_hot, -20 C) | 2.61 to 3.16 MHz | extracted |
| gain at f0 after trim, small-signal, at -20, 27 and 85 C | -4 to +1 dB | -1.21, -0.76, +0.27 dB | -1.84 dB (ss_hot_lowrc, 85 C), +0.48 dB (ss_hot_1v98, 85 C) | -1.50 to +0.76 dB | extracted |
| THD, 100 mVpp at f0 | at most -40 dBc | -51.5 dBc | -45.7 dBc (ff_hot) | -50.1 dBc | extracted |
| input-referred noise, 1 to 40 MHz | at most 250 µV rms | 226.2 µV, 94.2 µV of it flicker | | | extracted |
| power, with iref | at most 9 mW | 8.08 mW | | | extracted |
| f0 at code 26, before trim | within ±3 % at tt | +0.62 % | | | extracted |
| gain at f0 at code 26, before trim | -4 to +1 dB | -0.45 dB | +10.45 dB (ff_hot, missed), -3.91 dB (ss_hot) | | extracted |
| output DC level error | within ±30 mV | -0.7 mV | -1.9 mV (ss_hot_1v98) | +7.8 mV | extracted |
| OTA step overshoot | at most 15 % | 0 % | 0.04 % (ff_hot) | | extracted |
| buffer level-loop overshoot | at most 15 % | 0.05 % | 0.15 % (ss_hot_lowrc) | | schematic |
| start-up after a 1 µs supply ramp | at most 20 µs | 3.8 µs | 5.8 µs (ss_cold) | | extracted |
| x1, y1, x2, y2 from vcm after start-up | within ±50 mV | 2.5 mV | 13.0 mV (ff_hot) | | extracted |
| supply current after start-up, against the operating point | within ±5 % | -0.88 % | -2.32 % (ss_cold) | | extracted |
| small tone after start-up, against the AC gain | within ±1 dB | -0.02 dB | -0.44 dB (ff_hot) | | extracted |
| output level after start-up | within ±30 mV | 0.2 mV | 2.8 mV (ss_cold) | | extracted |
| OTA headroom past Vdsat, 100 mVpp in, 100 mVpp out, mirror and cascodes included | at least 50 mV | -95.6 mV (xpc1) | -335.3 mV (xpc1 at ff_hot, missed) | | schematic OTA |
| f0 of a part trimmed at 1.8 V and 27 C, at 1.62 and 1.98 V | within ±1 % | -1.21 %, +0.05 % | -1.47 % (ss_cold, ss_hot, ss_hot_1v98, missed) | | extracted |
| model f0 against the transistors | within ±1 % | +0.03 % | -0.16 % (ss_cold) | | model and extracted |
| THD, 200 mVpp at f0 (stretch) | at most -46 dBc | -44.7 dBc | -35.7 dBc (ff_hot) | | extracted |
| rejection at 10.0 MHz after trim (stretch) | at least 30 dB | 32.6 dB | 31.0 dB (ss_hot_lowrc) | | extracted |

The drawn OTA lags 3.9 to 5.7 degrees at 20 MHz over the corners, its gm·R_E is 0.94 to 0.96 and its noise factor 8.3 to 11.5 (ota_stab). At 1.8 and 1.98 V the gain after trim still rises by 1.2 to 2.0 dB from -20 to 85 C, and at 1.62 V it stays within 0.25 dB over temperature. The four start-up rows are the project's own: after the supply ramp they check that both gyrators sit at their operating point and pass a small tone, because the buffers' level loop holds vout at 0.9 V whatever the sections do. The stretch rows gate nothing and are printed as they stand.

## Curves

The plots are made by `make datasheet` (doc/plot_datasheet.tcl with gnuplot) from the run above and from the model records that `make records` (models/records.tcl) wrote from that run's model parameters into runs/model_trim_curve.csv and runs/model_thd.csv. Each plot names its run and netlist under it.

The response after trim at each corner's own temperature, on transistors, at the five corners that the plot shows. Over the seven locked corners and the three temperatures at each, the gain at f0 spans -1.84 to +0.48 dB and the -3 dB bandwidth 2.68 to 3.12 MHz. The gain is highest at 85 C at 1.8 V and above, and lowest at ss_hot_lowrc.

![Response after trim](datasheet_response.png)

The model's f0 at every code at each corner's temperature. At 27 C the trim chooses code 27 at tt, 7 at the slow corners and 56 to 57 at the fast ones, inside codes 4 to 59 with two codes to spare. Records this long are not simulated on transistors; the model's f0 holds to 0.16 % at the code of each corner's trim.

![f0 against code](datasheet_trim_curve.png)

f0 against temperature after a 27 C trim, on transistors. f0 falls as the part warms, because res_high_po's resistance rises with temperature, and the worst drift is -3.14 % at 85 C at the slow corners.

![Drift](datasheet_drift.png)

THD against input level at f0 from the model (lines), with the thd bench's transistor figures at 100 and 200 mVpp (points). HD2 is nearly all of it.

![THD against level](datasheet_thd.png)

The output noise density at tt, from .noise on transistors. It peaks near 91 nV/√Hz at f0, and the input-referred total from 1 to 40 MHz is 226.2 µV rms.

![Output noise density](datasheet_noise.png)

## Production trim

The production trim runs once on the tester at 1.8 V and 27 C, and the part then runs anywhere from 1.62 to 1.98 V. The trim moves the capacitance of all four banks together, so 1/f0 is linear in the code: near the nominal code one code moves f0 by about 1.05 %, and no code moves it by more than 1.48 % (the carry from code 15 to 16, capbank bench on the extracted section at 27 C). The procedure is trim/ifpass_trim.tcl. It takes a measurement callback that returns the gain in dB at a list of frequencies for one code, so the same code runs against a tester or against ngspice (benches/trim_backend.tcl, which the trim bench uses at every corner).

For each part it does the following:
1. At code 26 it sweeps 12 to 32 MHz in 1 MHz steps, then reads nine points 0.25 MHz apart around the highest one and fits a least-squares parabola in dB against ln f to the points within 2 dB of the top.
2. It measures a second code 8 codes away on the side that the error indicates, and checks the slope of 1/f0 against code: it must be positive and 0.5 to 2 times the design's.
3. It predicts the code for 20.0 MHz, measures it and its two neighbours, and chooses the code whose f0 is closest.
4. It verifies the chosen code with a fresh sweep.

At most eight sweeps are made, the verification and its repeat included. A peak at the edge of a sweep, a code outside 4 to 59, a bad slope, a failed verification, readings that scatter beyond the stated repeatability, and a missing, non-numeric or non-finite reading each end the trim with an error and no code.

### Repeatability and guard band

The procedure is built for a gain repeatability of 0.1 dB a reading (one standard deviation, `repeatability_db`). It follows from the budget at the bank's largest step, 1.48 %. Half the step (0.74 %), the estimate (0.03 %) and the offset between the fitted peak and the -3 dB centre that the rows judge (0.07 %) leave 0.16 % of the 1 % for the guard band, which is three standard deviations of the verified f0. A verified f0 is accepted within 1 % less its guard band and the centre offset. On the first verification, with one reading a frequency, the guard band the procedure applied was 0.24 to 0.28 % in the trim records of the run above. Within that band either side of the limit, the code is measured again with 25 readings a frequency, which shrinks the guard band five times (0.059 to 0.061 % in the trim bench's records at ss_cold and ss_hot while the bank was resized), before it is accepted or refused. No part in the run above needed the repeat. So a part whose best code lies half the largest step off (0.74 %) is returned after its repeat, with 0.90 % of the budget used. A frequency read more than once is averaged, and the mean weighs as many readings as it holds.

Against ngspice in the run above, the trim bench measured four or five codes a part with 10 to 12 ngspice runs, at every corner and for every mismatch sample.

A best code 0.9 % off would need a step of 1.8 % or more, as the earlier bank had at ss_cold. The procedure refuses such a part by its own budget (0.90 % + 0.07 % + 0.06 % is over 1 %), and its test, verify-coarse-0.9, is a listed miss in tests/misses (doc/notes/capbank-low-end-step.md).

The procedure's own tests (tests/trim/noise.test, seeded synthetic parts; `make test-trim`) printed the following in `.ci/run` at 9fd821a, and no returned code was more than 1 % off in truth in any of them:

| Case | Returned | After repeated readings | Refused |
|---|---|---|---|
| 0.1 dB, untrimmed f0 16 to 25 MHz, design slope | 190 | 0 | 0 |
| 0.1 dB, slopes 0.6 and 1.8 times the design's | 275 | 30 | 105 |
| 0.1 dB, best code 0.75 to 0.8 % off at the slow end | 120 | 106 | 0 |
| 0.1 dB, best code 1.05 % off | 0 | 0 | 40 |
| 0.4 dB, 0.1 dB stated | 0 | 0 | 190 |
| 0.4 dB, 0.4 dB stated | 43 | 43 | 14 |

A tester whose repeatability is worse than 0.1 dB can state it with --repeatability; the trim then stays correct but refuses more parts, as the last row shows.

### Supply after trim

The code found at 1.8 V stays in the part at every supply, so f0 moves with vdd after trim. The trim bench follows such a part at each corner's process, R and C (and mismatch draw) at 27 C: it takes the code of a 27 C trim at 1.8 V and reads f0 at 1.62, 1.8 and 1.98 V with the dense sweep of the f0 after trim row. At a corner that runs at 1.8 V the corner's own trim gives that code, and elsewhere the bench trims the part a second time at 1.8 V. The f0_supply row holds f0 at 1.62 and 1.98 V within ±1 % of 20.0 MHz. The bench also prints f0 at 1.62 and 1.98 V against f0 at 1.8 V at the same code (supply_shift_pct), which is the supply's share alone.

f0 of a trimmed part against vdd, from the trim bench in the run above (extracted section, schematic buffers and bias):

| Corner | Code at 1.8 V | f0 at 1.62 V | f0 at 1.8 V | f0 at 1.98 V | Supply alone, 1.62 V | Supply alone, 1.98 V |
|---|---|---|---|---|---|---|
| tt | 27 | 19.758 MHz (-1.21 %, missed) | 19.925 MHz (-0.37 %) | 20.011 MHz (+0.05 %) | -0.84 % | +0.43 % |
| ss_hot | 8 | 19.706 MHz (-1.47 %, missed) | 19.875 MHz (-0.63 %) | 19.962 MHz (-0.19 %) | -0.85 % | +0.44 % |
| ff_hot | 55 | 19.833 MHz (-0.83 %) | 20.015 MHz (+0.08 %) | 20.109 MHz (+0.54 %) | -0.91 % | +0.47 % |

f0 rises with the supply. On the present OTA, going from 1.8 to 1.62 V lowers f0 by 0.84 to 0.91 %, and going to 1.98 V raises it by 0.43 to 0.47 %. The trim's own residual at 1.8 V takes up to about 0.7 % of the 1 %, which leaves the supply about 0.3 % either way, so the row is missed at 1.62 V at tt and at the slow corners. At ss_hot and ff_hot the trim at 1.8 V picks a code one away from the corner's own (8 against 7 at ss_hot, 55 against 56 at ff_hot).

The cause and three attempts at it are in doc/notes/f0-supply.md, and the row stands in signoff/pending.

### Tester interface

`tclsh trim/ifpass_tester.tcl [--part ID] [--record FILE] [--repeatability DB]` runs the trim for one part and talks to the test program over stdin and stdout, one message a line:

| Direction | Line | Meaning |
|---|---|---|
| to the tester | `MEASURE <code> <f1_hz> ... <fn_hz>` | apply the code and read the gain at each frequency, in order; a frequency listed twice is read twice |
| from the tester | `GAINS <g1_db> ... <gn_db>` | one gain in dB for each frequency of the MEASURE line, in its order |
| to the tester | `RESULT <code> <f0_hz>` | the part is trimmed; the process exits with 0 |
| to the tester | `ERROR <message>` | no code for this part; the process exits with 1 |

Any other reply, a wrong count of gains, a gain that is not a finite number or the end of stdin ends the trim with ERROR. The chip around the macro stores the code of RESULT and drives trim0 to trim5 from it. For example, a trim at tt starts with `MEASURE 26 12000000 13000000 ... 32000000`, to which the tester answers with 21 gains, and ends with `RESULT 26 19960700`.

### Trim record

With --record (and in the trim bench, as trim_record.csv in its run folder, with the second trim at 1.8 V in trim_record_v1p8.csv) every part appends its record to a CSV file with one event a line. The columns are part, sweep, event, code, frequency_hz, reading, gain_db, points, readings, f0_hz, peak_db, residual_db, sigma_pct, item, value and message. The events are:

| Event | Holds |
|---|---|
| measure | one reading: code, frequency, reading number at that frequency, gain |
| fit | one peak fit: code, points and readings used, f0, peak gain, rms residual, standard deviation of f0 at the stated repeatability |
| decision | item and value: second_code, slope, slope_ratio, predicted_code, chosen_code, guard_band_pct, verified_f0_hz, repeat_readings, pooled_residual_db |
| result | the chosen code and its verified f0 |
| error | the message of a refusal |

## Model

models/ifpass.sv is a real-number SystemVerilog model of the filter for chip simulations. It has two identical biquads in cascade, each with a quadratic and a cubic term at its input, discretised by the bilinear transform prewarped at f0 and stepped at a fixed 0.25 ns. The code sets f0 by the banks' law (1/f0 linear in the code), and Q and the gain at f0 follow f0 (1/Q and gain/Q linear in f0, because what is left of the OTAs' lag grows with f0; doc/notes/model-q-law.md).

| Port | Type | Meaning |
|---|---|---|
| vin | input real | input voltage, around 0.9 V |
| trim | input logic [5:0] | trim code, trim[0] the LSB |
| vout | output real | output voltage, around 0.9 V |

| Parameter | Meaning |
|---|---|
| VCM | signal ground, 0.9 V |
| CODE_A, F0_A_HZ, Q_A, GAIN_A | one section at code A: f0, Q and gain at f0 (V/V, buffer included) |
| CODE_B, F0_B_HZ, Q_B, GAIN_B | the same at code B |
| A2, A3 | quadratic (1/V) and cubic (1/V²) terms at each section's input |
| STEP_NS | the fixed step, 0.25 ns by default |

The defaults are the design's nominal values. For a corner, take the parameters that the model bench wrote into its run folder, spec/model/CORNER/model_parameters.txt of a signoff run, for example with Icarus:

```
iverilog -g2012 -P tb.F0_A_HZ=22786874.8 ... -o sim.vvp models/ifpass.sv tb.sv
```

```systemverilog
ifpass #(.CODE_A(15), .F0_A_HZ(22786874.8), .Q_A(5.0551), .GAIN_A(1.0988),
         .CODE_B(39), .F0_B_HZ(17711378.1), .Q_B(3.9794), .GAIN_B(0.8676),
         .A2(0.707), .A3(-5.380)) if_filter (.vin(if_in), .trim(if_trim), .vout(if_out));
```

The model reads vin once a step and lags it by one step, so a driver on the same time grid should use nonblocking assignments. A trim bit at x or z, or a non-finite vin, makes vout NaN and reports one error, and the filter restarts from rest once the input is valid again. The signs of A2 and A3 are not measured (HD2 and HD3 carry none): A2 is taken positive and A3 negative, which matters for intermodulation products but not for THD.

The model bench (benches/model_bench.tcl) makes the parameters at each corner from the extracted section, driven through 290 Ω and loaded by its buffer. It first finds the code nearest 20.0 MHz at 27 C (the code that the trim would choose), then measures f0, Q and gain at the corner from AC runs 12 codes either side of it, and A2 and A3 from HD2 and HD3 of a tone at f0 at 100 and 200 mVpp at that code. It then runs the model in Icarus at that code and compares its f0 (the -3 dB centre) with the whole filter's on transistors at the same corner and code, which is the row model_f0 (±1 %). It writes the parameters to model_parameters.txt and the code to model_code.txt in its run folder. models/ifpass_tb.sv checks the model against the closed-form biquad (`make test-model`).

The model bench gave, at each corner of the same run:

| Corner | Code | Transistor f0 | Model f0 | model_f0 | Section Q | A2 (1/V) | A3 (1/V²) | Model THD 100 / 200 mVpp | thd bench 100 / 200 mVpp |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 19.925 MHz | 19.931 MHz | +0.03 % | 4.38 | 0.71 | -5.4 | -51.6 / -45.5 dBc | -51.5 / -44.7 dBc |
| ss_cold | 7 | 20.268 MHz | 20.236 MHz | -0.16 % | 4.43 | 0.25 | -5.8 | -60.3 / -53.4 dBc | -62.3 / -50.3 dBc |
| ss_hot | 7 | 19.356 MHz | 19.326 MHz | -0.16 % | 4.33 | 1.15 | -6.2 | -47.1 / -41.1 dBc | -47.0 / -41.0 dBc |
| ff_hot | 56 | 19.683 MHz | 19.669 MHz | -0.07 % | 4.66 | 1.60 | -6.4 | -44.6 / -38.6 dBc | -45.7 / -35.7 dBc |
| ss_hot_lowrc | 57 | 19.458 MHz | 19.455 MHz | -0.02 % | 4.10 | 1.02 | -8.9 | -48.4 / -42.4 dBc | -48.1 / -41.9 dBc |
| tt_hot_1v98 | 27 | 19.537 MHz | 19.528 MHz | -0.04 % | 4.62 | 1.26 | -5.3 | -46.6 / -40.5 dBc | -46.8 / -39.4 dBc |
| ss_hot_1v98 | 8 | 19.447 MHz | 19.416 MHz | -0.16 % | 4.64 | 1.08 | -6.7 | -47.9 / -41.8 dBc | -47.8 / -40.5 dBc |

The model's f0 holds to 0.16 % at every corner. At 100 mVpp its THD lies within 2.0 dB of the transistors' (1.1 dB pessimistic at ff_hot, 2.0 dB at ss_cold). At 200 mVpp it is up to 3.0 dB optimistic (ss_cold, and 2.9 dB at ff_hot), where the transistors' HD2 grows faster than the 6 dB a doubling that one quadratic term gives (doc/notes/model-q-law.md).

## Layout

The section (two OTAs, R1, R_z and both banks) is drawn in Magic from the kit's device generators by layout/ifp_section.tcl and measures 199.7 x 250.9 µm (50,121 µm²). The two banks are interleaved in one array with a ring of dummy units, R1 and both R_E lie side by side in one orientation, and each input follower and each driven copy cascode has an isolated p-well of its own, tied to its source. The buffers and the bias block are not drawn yet; the macro's area is two sections plus those.

![Drawn section](ifp_section.png)

## Limitations

- Before trim, the gain at the filter's own f0 reaches +10.45 dB at ff_hot and +6.93 dB at ss_hot_lowrc, and -3.91 dB at ss_hot, where the untrimmed f0 is far from 20 MHz and the OTAs' lag at that frequency is no longer cancelled by R_z (doc/notes/filter-excess-phase.md). After trim the gain is within -1.84 to +0.48 dB at every locked corner and temperature. The same miss stands at the crossed corner ff with low R and C at 85 C and 1.62 V, +7.35 dB (runs/crossings.md).
- With ff transistors and high R and C, a crossing that the lock does not hold, the gain after trim reaches +2.19 dB at 85 C and 1.98 V, and +0.57 dB at 27 C (runs/crossings.md). The triode in R_z does not follow R_E, so at high R its share of the lead falls (doc/notes/filter-gain-temperature.md).
- The kit's resistor corners move the p+ diffusion of R_z and the poly of R_E together. Their sheets are set by different implants, so on silicon they can move apart, and the diffusion at either end of its corner range against a nominal R_E moves the gain after trim by about 1 dB (doc/notes/filter-gain-temperature.md).
- The OTA's output mirror has its input cascode xpc1 in triode at tt, ss_hot, ss_hot_lowrc and ff_hot (-95.6 to -335.3 mV past Vdsat), and the shunt keeps 46.5 mV at ss_hot_lowrc, against the 50 mV that the project's own headroom row asks for. A bias that saturates the cascodes spread the gain after trim too far for the gain and noise rows (doc/notes/ota-mirror-cascode.md).
- A part trimmed at 1.8 V reads -1.21 % at 1.62 V at tt and -1.47 % at the slow corners, because the supply alone moves f0 by -0.84 to -0.91 % (doc/notes/f0-supply.md).
- The flicker part of the noise is 94.2 µV at tt, and the OTA's HD2 at 50 mV peak is -48.5 dBc at ff_hot and ss_hot_lowrc, against design targets of 80 µV and -50 dBc.
- The stretch row for THD at 200 mVpp is missed, at -35.7 dBc at ff_hot against -46 dBc.
- Away from its trimmed code the filter can oscillate. At ff with low R and C it oscillates at code 0, and at codes 4 and 8 at 85 C and 1.98 V, which is why the pins hold code 26 until the trimmed code is loaded.
- The buffers and the bias block are simulated from their schematics; only the section is drawn.
- The model's distortion terms are fitted at one code per corner and carry no sign; its THD at 200 mVpp is up to 3.0 dB optimistic.

The rows that are missed stand in signoff/pending with their reasons, and the design notes in doc/notes give each attempt.
