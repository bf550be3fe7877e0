# sokol-ifpass

sokol-ifpass is a hard macro for an IF chain on SKY130: a fourth-order gm-C bandpass filter centred at 20.0 MHz with about 3 MHz of bandwidth, running from 1.62 to 1.98 V over -20 to 85 C. Two identical second-order sections are cascaded, each followed by a PMOS source-follower buffer. A section is a series resistor R1 into node x, where a MIM bank sits in parallel with a grounded gyrator inductor made of two OTAs and a second bank.

Each OTA is a linear transconductor. Its inputs are flipped voltage followers whose local feedback holds the followers' gate-source voltages constant, so the whole input appears across the degeneration resistor R_E and gm = 1/R_E. The centre frequency then rests on R_E and the MIM capacitance alone, and a 6-bit code trims it once in production at 27 C.

```
 vin ── R1 ─┬─ x1 ── buf1 ── b1 ── R1 ─┬─ x2 ── buf2 ── vout
            │                          │
   bank C1 ─┤ ota1: x1 -> y1  bank C1 ─┤ ota1: x2 -> y2
            │ R_z + bank C at y1       │ R_z + bank C at y2
            │ ota2: y1 -> x1 (-gm)     │ ota2: y2 -> x2 (-gm)
 trim0..trim5 ── all four banks
 iref, vref ── bias ── vcm1, vcm2, vbn, vbp, vcn, vcp ── OTAs and buffers
```

## Pins

| Pin | Level | Notes |
|---|---|---|
| vdd, vss | 1.62 to 1.98 V, 0 V | |
| vin | 0.9 V DC, 100 mVpp nominal | driven through about 290 Ohm (the buffer's output resistance) |
| vout | 0.9 V DC | rated into 1 pF and 20 kOhm to 0.9 V |
| vref | 0.9 V, no DC current | |
| iref | 10 uA into the pin | |
| trim0 (LSB) to trim5 | 0 or vdd, static | nominal code 26 |

## Results at typical

Every figure below is from the schematic (no layout is drawn yet), printed by `signoff run signoff/ifpass.toml` at the tt corner (1.8 V, 27 C) without mismatch. `make test` makes this run, and its table in build/signoff/ifpass/spec/table.md adds the other corners and ten mismatch samples at tt.

| Figure | Limit | tt | Bench |
|---|---|---|---|
| f0 at code 26, before trim | within 3 % | +0.00 % | tran |
| f0 after a 27 C trim | within 1 % | +0.07 % | trim |
| trim code | 4 to 59 | 26 | trim |
| f0 drift after trim, -20 C and 85 C | within 5 % | +3.38 % (-20 C), -4.54 % (85 C) | trim |
| -3 dB bandwidth after trim | 2 to 4 MHz | 3.03 MHz | trim |
| gain at f0 after trim | -4 to +1 dB | -1.26 dB | trim |
| THD, 100 mVpp at f0 | at most -40 dBc | -43.8 dBc | thd |
| input-referred noise, 1 to 40 MHz | at most 250 uV | 272 uV (missed, pending) | noise |
| power | at most 9 mW | 7.30 mW | tran |
| output level error | within 30 mV | -0.7 mV | tran |
| THD, 200 mVpp (stretch) | at most -46 dBc | -43.8 dBc200 | thd |
| rejection at 10.0 MHz (stretch) | at least 30 dB | 32.2 dB | trim |

The rows still unmet, at tt or at other corners, stand in signoff/pending with their reasons, and the design notes in doc/notes/ say what was tried. doc/design_review.rst keeps the review's findings and what covers each.

## Set-up and use

The project needs the tools of the `chip` machine: ngspice 45, the SKY130 PDK under `$PDK_ROOT`, Tcl 8.6 with tcllib, and `signoff`, the sign-off command installed on the machine. `signoff run` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

```
make         # every bench at tt without mismatch, then the results table
make test    # regenerates the bank netlist, runs signoff run on signoff/ifpass.toml, then the Tcl tests
```

`make test-tcl` runs the Tcl tests alone: the trim procedure, the THD reader and the response reader of the trim bench. `make test-trim` and `make test-thd` run one set each. `make corners` runs every bench at every corner with mismatch and copies the table to runs/corners.md.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file; ifp_capbank.sp is written by ip/gen_capbank.tcl |
| benches/ | ngspice decks, the trim and THD command benches with their ngspice back end, the THD and response readers |
| trim/ | the production trim procedure (Tcl) |
| signoff/ | ifpass.toml, the locked ifpass.limits.toml, pending |
| tests/ | Tcl tests (trim, thd, response), their inputs in cases/, planted faults in faults/ |
| doc/ | design review table, design notes |

## Trim procedure

trim/ifpass_trim.tcl takes a measurement callback that returns the gain in dB at a list of frequencies for one code, so the same procedure runs against a tester or against ngspice (benches/trim_backend.tcl). It sweeps 12 to 32 MHz at code 26, refines the peak with a parabola in dB against log frequency, measures a second code 8 codes away on the side of the error, checks the slope of 1/f0 against code, predicts the code for 20.0 MHz, measures it and its neighbours, and verifies the best with a fresh sweep. Any bad measurement, a bad slope, a peak at the edge of the sweep or a code outside 4 to 59 ends it with an error and no code.
