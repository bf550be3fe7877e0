# sokol-ifpass

sokol-ifpass is a hard macro for an IF chain on SKY130: a fourth-order gm-C bandpass filter centred at 20.0 MHz with about 3 MHz of bandwidth, running from 1.62 to 1.98 V over -20 to 85 C. Two identical second-order sections are cascaded, each followed by a PMOS source-follower buffer. A section is a series resistor R1 into node x, where a MIM bank sits in parallel with a grounded gyrator inductor made of two OTAs and a second bank.

Each OTA is a linear transconductor. Its inputs are flipped voltage followers whose local feedback holds the followers' gate-source voltages constant, so the whole input appears across the degeneration resistor R_E and gm = 1/R_E. The centre frequency then rests on R_E and the MIM capacitance alone, and a 6-bit code trims it once in production at 27 C.

```
 vin ── R1 ─┬─ x1 ── buf1 ── b1 ── R1 ─┬─ x2 ── buf2 ── vout
            │                          │
   bank C1 ─┤ ota1: x1 -> y1  bank C1 ─┤ ota1: x2 -> y2
            │ bank C at y1, R_z        │ bank C at y2, R_z
            │ ota2: y1 -> x1 (-gm)     │ ota2: y2 -> x2 (-gm)
 trim0..trim5 ── all four banks
 iref, vref ── bias ── vcm1, vcm2, vbn, vbp, vcn, vcp ── sections and buffers
```

The OTAs lag 4 to 6 deg at 20 MHz, which would lift a section's gain by about 1.4 dB a degree. The bank at y returns to vss through R_z, whose zero cancels the lag. After trim the lead is atan(R_z/R_E), and the lag grows by about 40 % from -20 to 85 C, so R_z is a triode nfet_01v8_lvt gated by vbn in series with a p+ diffusion resistor, both of which rise with temperature faster than R_E. The diffusion also follows R_E over the resistor corners.

## Pins

| Pin | Level | Notes |
|---|---|---|
| vdd, vss | 1.62 to 1.98 V, 0 V | |
| vin | 0.9 V DC, 100 mVpp nominal | driven through about 290 Ohm (the buffer's output resistance) |
| vout | 0.9 V DC | rated into 1 pF and 20 kOhm to 0.9 V |
| vref | 0.9 V, no DC current | |
| iref | 10 uA into the pin | |
| trim0 (LSB) to trim5 | 0 or vdd, static | the trim code, 0 to 63, nominal 26. Hold code 26 until the trimmed code is loaded. |

## Results

The section (two OTAs, R1, R_z and both banks) is drawn in Magic and every row of the whole filter simulates its extracted netlist (capacitance only). The buffers and the bias block are simulated from their schematics, which is why signoff's table says "on the schematic" beside each row. The figures below were printed by `signoff run signoff/ifpass.toml` in the work tree at commit da45837, at tt (1.8 V, 27 C) without mismatch and as the worst over the seven locked corners: tt, ss_cold, ss_hot, ff_hot and ss_hot_lowrc, and tt_hot_1v98 and ss_hot_1v98, which are hot at 1.98 V. The trim bench judges the gain and bandwidth after trim at -20, 27 and 85 C at each of them. That run met 23 of the 26 rows and ended SIGNOFF OPEN, because the three rows it missed (function, ota_headroom and f0_supply) stand in signoff/pending. Only the rows marked in the table have ten mismatch samples at tt (f0_trim_mc, bandwidth_mc, gain_mc, thd_mc, out_level_mc).

| Figure | Limit | tt | Worst of seven corners | Bench |
|---|---|---|---|---|
| f0 at code 26, before trim | within 3 % at tt | +0.62 % | | tran |
| gain at f0, before trim | -4 to +1 dB | -0.45 dB | +10.45 dB at ff_hot (missed, pending), -3.91 dB at ss_hot | tran |
| f0 after a 27 C trim | within 1 % | -0.37 % | -0.45 % (mismatch) | trim |
| trim code | 4 to 59 | 27 | 7 (ss_cold, ss_hot) to 57 (ss_hot_lowrc) | trim |
| f0 drift after trim, -20 C and 85 C | within 5 % | +1.85 %, -2.47 % | -3.14 % (ss_cold, ss_hot) | trim |
| -3 dB bandwidth after trim, at -20, 27 and 85 C | 2 to 4 MHz | 3.06, 2.92, 2.70 MHz | 2.68 MHz (ff_hot, 85 C), 2.61 MHz (mismatch) | trim |
| gain at f0 after trim, small-signal, at -20, 27 and 85 C | -4 to +1 dB | -1.21, -0.76, +0.27 dB | -1.84 dB (ss_hot_lowrc, 85 C) to +0.48 dB (ss_hot_1v98, 85 C), +0.76 dB (mismatch, 85 C) | trim |
| THD, 100 mVpp at f0 | at most -40 dBc | -51.5 dBc | -45.7 dBc (ff_hot) | thd |
| input-referred noise, 1 to 40 MHz | at most 250 uV | 226.2 uV, 94.2 uV of it flicker | | noise |
| power | at most 9 mW | 8.08 mW | | tran |
| output level error | within 30 mV | -0.7 mV | +7.8 mV (mismatch) | tran |
| OTA step overshoot | at most 15 % | 0 % | 0.04 % | ota_stab |
| buffer step overshoot | at most 15 % | 0.05 % | 0.15 % | buf_stab |
| start-up | at most 20 us | 3.8 us | 5.8 us (ss_cold) | startup |
| x and y levels after start-up (own row) | within 50 mV of vcm | 2.5 mV | 13.0 mV (ff_hot) | startup |
| supply current after start-up (own row) | within 5 % of the operating point | -0.88 % | -2.32 % (ss_cold) | startup |
| small tone after start-up (own row) | within 1 dB of the AC gain | -0.02 dB | -0.44 dB (ff_hot) | startup |
| output level after start-up (own row) | within 30 mV | 0.2 mV | 2.8 mV (ss_cold) | startup |
| model f0 against the transistors, same code | within 1 % | +0.03 % | -0.16 % (ss_cold) | model |
| OTA headroom, mirror and cascodes included, output swinging (own row, schematic OTA) | at least 50 mV | -95.6 mV (xpc1) | -335.3 mV (xpc1 at ff_hot, missed, pending) | ota_op |
| f0 of a part trimmed at 1.8 V, read at 1.62 and 1.98 V (own row) | within 1 % | -1.21 %, +0.05 % | -1.47 % (ss_cold, ss_hot, ss_hot_1v98, missed, pending) | trim |
| THD, 200 mVpp (stretch) | at most -46 dBc | -44.7 dBc | -35.7 dBc (ff_hot) | thd |
| rejection at 10.0 MHz (stretch) | at least 30 dB | 32.6 dB | 31.0 dB (ss_hot_lowrc) | trim |

The gyrator runs at about 12.5 pF a node with R_E = 0.64 kOhm, because kT/C sets the white noise, and every OTA width and current scales with gm. Each OTA's PMOS sources are degenerated by 1.12 kOhm and mirror a local reference, which takes most of their noise away. R_E and R1 are built from short segments of one poly width, because the kit's model gives the contact heads no temperature coefficient, and that holds the drift within 4 %. The copy cascodes are driven from the OTA's inputs, so each copy's drain follows its shunt's and the OTA's HD2 at 50 mV peak falls by 6 to 16 dB (block_hd), and a small start-up device beside each one keeps the gyrator out of the state with x low and y high. The drawn OTA lags 4.4 deg at 20 MHz at tt (3.9 to 5.7 deg over the corners), its gm R_E is 0.94 to 0.96 and its noise factor 8.3 to 11.5 (ota_stab). Two targets of the design are missed and stated here with their figures: the gain after trim reaches +0.48 dB at 85 C against a target of -0.3 dB, and the flicker part of the noise is 94.2 uV against 80 uV. With ff transistors and high R and C, a crossing that the lock does not hold, the gain after trim reaches +2.19 dB at 85 C and 1.98 V (runs/crossings.md), because the triode's share of R_z does not follow R_E (doc/notes/filter-gain-temperature.md). The bank steps at most 1.48 % a code on the extracted section (doc/notes/capbank-low-end-step.md). The rows still unmet stand in signoff/pending with their reasons, and the design notes in doc/notes/ give each attempt. doc/design_review.rst keeps the review's findings and what covers each. runs/crossings.md holds the three crossed corners that the lock does not hold. doc/datasheet.md gives every figure with its curves, the trim procedure and the model.

`signoff run signoff/ifp_section.toml` signs off the drawn section alone: zero DRC errors in the kit's KLayout deck and in Magic, LVS matched, and section_f0_tt met on the extraction (SIGNOFF PASS at da45837). The section measures 199.7 x 250.9 um, 50,121 um2, and doc/ifp_section.png shows it.

## Set-up and use

The project needs the tools of the `chip` machine: ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Tcl 8.6 with tcllib, Icarus Verilog 13, Magic, Netgen and KLayout, and `signoff`, the sign-off command installed on the machine. `signoff run` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

```
make         # draws the section, then every bench at tt without mismatch and the results table
make test    # regenerates the bank netlist, draws the section, runs signoff run on each configuration in signoff/, then the Tcl and model tests
```

`.ci/run` took 19 minutes on 8 cores at 9fd821a (14 minutes of it the whole filter's benches on the extracted section and 4 the planted faults). At da45837, with the two corners hot at 1.98 V added, the benches of `signoff run signoff/ifpass.toml` alone took 60 minutes on 8 cores, so CI runs well past its aim of 30 minutes. The thd, model and startup benches run their transients on KLU with a coarser step and fewer analysed periods, each checked against the old bench in doc/notes/bench-time.md. `make layout` writes build/layout/ifp_section.gds and `make layout-plot` its picture. `make test-tcl` runs the Tcl tests alone: the trim procedure and its tester interface, the model's Icarus testbench, the model fit, the records and plot scripts, and the THD, response and flicker readers. `make test-trim`, `make test-thd` and `make test-model` run one set each. `make corners` runs every bench at every corner with mismatch and copies the table to runs/corners.md, and `make crossings` runs the crossed corners into runs/crossings.md. After `make test`, `make records` writes the model's records of the last signoff run into runs/ (about 9 minutes), and `make datasheet` makes the records and the datasheet's plots in doc/ (it needs gnuplot, from Debian's gnuplot-nox).

The macro has no logic: the trim bits are pins, and the code is stored by the chip around it. So there is no logic testbench, no configuration of kind block and no OpenROAD flow.

Some benches have no row and print figures for design work: `signoff sim signoff/ifpass.toml block_hd` (HD2 and HD3 of one schematic OTA and one buffer at 50 mV peak), `lead` (R_z against R_E, from copies of their devices), `vcm_decoupling` (gain change with each vcm's MIM doubled), `capbank` and `bias`.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file; ifp_capbank.sp is written by ip/gen_capbank.tcl |
| layout/ | Magic scripts of the section and its OTA, which read their sizes from ip/ |
| benches/ | ngspice decks, the trim, THD and model command benches with their ngspice back end, the THD, response and flicker readers, the model fit |
| trim/ | the production trim procedure and its tester interface (Tcl) |
| models/ | the real-number SystemVerilog model, its probe and testbench, and the records script |
| signoff/ | ifpass.toml and ifp_section.toml, the locked limits files, pending |
| crossings/ | the configuration of the crossed corners and its check against signoff/ |
| runs/ | recorded runs that CI does not make |
| tests/ | Tcl tests (trim, model, model_fit, records, thd, response, noise), their inputs in cases/, planted faults in faults/, known misses in misses |
| doc/ | the datasheet and its plots with their script, the design review table, design notes, the layout picture and its script |

## Trim procedure and model

doc/datasheet.md describes the production trim (trim/ifpass_trim.tcl), its tester interface (trim/ifpass_tester.tcl) and its record, and the real-number model (models/ifpass.sv) with how to take its parameters from a signoff run.
