Design review
=============

The plan was reviewed by reading and hand calculation, before any circuit existed, and again after
the first landing. Each finding below keeps its failing case, our fix or the reason for none, and
the test or run that covers it. Figures quoted as measured come from
``signoff run signoff/ifpass.toml`` with the drawn section extracted (five corners, ten mismatch
samples at tt) unless a row names another run. Findings R1 to R10 are from the first review, C1 to
C4 from the second, L1 to L10 from the review of the first landing, D1 to D9 from the review of
the revised plan, S1 to S7 from the review of the second landing, E1 to E5 from the review of
the third plan, G1 to G5 from the review of the fourth landing and H1 from hot runs at 1.98 V. Rows S1 to E5 quote ``signoff run signoff/ifpass.toml`` in ``.ci/run`` on a fresh
clone of commit 62ac46b, except where a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and status
   * - R1
     - Follower body at vss: its source follows the gate by 1/(1 + eta), gm about 1/(1.18 R_E),
       f0 14.6 % low at code 26 and out of trim range at ss.
     - serious
     - Follower body tied to its source (nfet_01v8_lvt in its own isolated p-well).
     - ota_stab prints gm_re at every corner on the drawn OTA: 0.97 (tt), 0.99 (ss_cold), 0.96
       (ss_hot), 0.95 (ff_hot), 0.94 (ss_hot_lowrc). The body effect is gone. The 2 % aim is
       missed at the hot corners by the loop gain of the local loops (see L3). function_tt and
       trim_code are met.
   * - R2
     - A 1.5 GHz local loop lags about 1 deg at 20 MHz, each degree lifts a section's gain by
       1.4 dB, and the gain row fails.
     - serious
     - R_z in series with the bank at y cancels the lag. It sits in the section, so ota_stab still
       judges the bare loops. It is now half triode nfet on vbn and half res_high_po (see L1).
     - ota_stab prints phase20_deg and phase25_deg (see L1). gain and gain_mc are met; function is
       missed at ff_hot and ss_hot_lowrc and listed (doc/notes/filter-excess-phase.md).
   * - R3
     - Shunt and mirror sized for low gm need 0.7 V of Vdsat where the follower's source sits
       near 0.3 V at ss_cold, so the shunt goes into triode.
     - serious
     - Shunt and copies sized for headroom first, nfet_01v8 at l=1.
     - ota_op prints headroom_mv over a 100 mVpp input, held by the own row ota_headroom
       (at least 50 mV). Until ota_op saved its device parameters it judged only the last point
       of its sweep; over the whole input the shunt keeps 31.2 mV at ss_hot_lowrc, so the row is
       missed and listed (doc/notes/ota-headroom-sweep.md). ota_stab prints xi, 9 to 14 against a
       budget of 5. thd is met at every corner.
   * - R4
     - pfet_01v8's threshold puts the buffer's gate below vss and the PMOS diodes too low for the
       NMOS cascodes.
     - serious
     - pfet_01v8_lvt for the buffer's follower and every PMOS diode and mirror.
     - buf_stab prints gate_v: 0.17 V (ss_cold) to 0.51 V (ff_hot), and amp_headroom_mv: 24 mV
       at ss_cold. out_level is met at every corner (at most 1.5 mV).
   * - R5
     - Bias-line noise at the single-ended follower reaches vout at 75 to 92 uV input-referred.
     - serious
     - The buffer's vbp is filtered inside the buffer (537 kOhm of res_high_po, 5 pF MIM, about
       50 kHz).
     - The noise bench lists every device's integrated contribution. No device of the buffers
       or the bias block passes 16 uV at the output (tt), while the OTAs' shunts and copies
       give 60 to 90 uV each.
   * - R6
     - vcm carries the OTAs' drain swing and reaches x with a gain near sqrt(2) Q.
     - serious
     - One vcm per section, each 75.7 kOhm and 6.1 pF. The follower's drain cascode was later
       removed (C1), so d's swing reaches vcm through the follower's Cgd.
     - tran prints vcm_ripple_mv: 0.79 mV peak to peak at tt, 1.59 mV at ff_hot.
       ``signoff sim signoff/ifpass.toml vcm_decoupling`` runs the filter's AC with each vcm's
       MIM doubled: gain_shift_db is -0.016 dB at tt and -0.025 dB at ff_hot, the largest of the
       five corners, under the 0.1 dB asked.
   * - R7
     - A parabola in dB over linear frequency on a 1 MHz grid misplaces the peak by up to 0.3 %.
     - minor
     - Parabola in dB against log frequency on 0.5 MHz steps near the peak.
     - Trim test with the peak moved across one grid cell in 25 kHz steps, 0.1 % tolerance:
       passes (worst 0.013 %).
   * - R8
     - An f0 near 20.0 MHz makes the second code equal the first (0/0); equal f0 gives Inf; a wrong
       point reverses the slope.
     - serious
     - Second code 8 codes away, slope sign and size checked (0.5 to 2 times the design's).
     - Trim tests: peak at 20.0 MHz at code 26, equal f0 at two codes, reversed slope. All pass.
   * - R9
     - One input of each OTA at vcm, so HD2 does not cancel and the 200 mVpp stretch row fails.
     - minor
     - HD2 budgeted at -53 dBc at 100 mVpp.
     - thd prints HD2 and HD3 at both levels. HD2 is all of it, -43.9 dBc at tt and -40.3 dBc at
       ss_hot, so the budget is missed (see L4). thd_200mvpp misses at every corner (-35.4 dBc at
       tt), a stretch row.
   * - R10
     - With only capacitive load the OTA's output has no DC path and rails before the step.
     - minor
     - Output returned to a stiff 0.9 V through a 0 V source that reads its current.
     - ota_stab holds y of the drawn section at vcm and prints iout_op_ua, the OTA's systematic
       offset: 2.4 uA at tt, 14.6 uA at ff_hot (see D7).
   * - C1
     - The follower and its drain cascode must fit between the follower's source and one shunt
       vgs, which leaves nothing at ff_hot.
     - serious
     - Fixed: the cascode was removed and the shunt is regular Vt
       (doc/notes/ota-follower-cascode.md).
     - Own row ota_headroom at every corner, met (78 mV at ff_hot).
   * - C2
     - buf_stab judged at the output cannot see ringing of the level-hold loop behind the 120 kOhm
       gate resistor.
     - minor
     - Fixed: overshoot_pct is measured at the replica follower's source, inside the loop, with
       the gate network connected.
     - buffer_stability, met (at most 0.09 %).
   * - C3
     - Both followers interdigitated in one p-well short R_E through their body ties.
     - serious
     - Each follower sits in its own isolated p-well tied to its own source, the two wells of an
       OTA adjacent and alike (layout/ifp_ota.tcl).
     - ``signoff run signoff/ifp_section.toml``: LVS matched, which it would not with the wells
       joined, and DRC zero in KLayout and Magic.
   * - C4
     - The thd deck ran at the untrimmed f0, near 15 MHz at ss, where the OTAs' loop gain is
       higher than at 20 MHz.
     - serious
     - Fixed: the thd bench trims at 27 C with the production procedure and plays the tones at
       f0 of that code at the corner's own temperature.
     - thd and thd_mc, met (-40.8 dBc at ff_hot, code 50).
   * - L1
     - The OTA lags 3.0 to 4.9 deg at 20 MHz, and the res_generic_po lead follows neither the
       transistors nor R_E, so the gain before trim runs from -4.6 to +7.0 dB and the gain after
       trim reaches +1.16 dB at ff_hot.
     - serious
     - R_z is now a triode nfet_01v8 on vbn, which follows 1/gm of the shunts, in series with
       res_high_po, which follows R_E. A faster OTA (shunts and copies at l=0.5) lagged 1.9 to
       3.2 deg and cost noise, so it was not kept. The 1 deg aim at 25 MHz is missed.
     - ota_stab prints phase20_deg (-3.0 to -4.7) and phase25_deg (-3.8 to -5.9). The lead bench
       shows the lead within 1.2 deg of the two OTAs' lag at the locked corners and 1.7 deg at the
       crossings (doc/notes/filter-excess-phase.md). gain is met, -1.99 to -0.44 dB. function is missed at ff_hot (+5.5 dB) and ss_hot_lowrc (+2.9 dB) and
       listed with three attempts (doc/notes/filter-excess-phase.md).
   * - L2
     - Noise is 271 uV at tt against 250 uV, with the copies, shunts and PMOS sources on top.
     - serious
     - Not fixed. Shorter shunts and copies and a single output path were tried and were worse.
     - noise prints vn_in_uv (274 uV at tt) and vn_flicker_in_uv (115 uV, budget 100 uV);
       ota_stab prints xi. Listed with three attempts (doc/notes/ota-noise.md).
   * - L3
     - Drift after trim is -4.89 % at ss and -4.95 % at ss_hot_lowrc, as gm R_E falls when hot.
     - serious
     - Not fixed. gm R_E still falls from 0.99 (ss_cold) to 0.96 (ss_hot) and 0.94
       (ss_hot_lowrc). Copy cascodes driven from the inputs flattened it but failed to start
       (doc/notes/ota-cascode-bootstrap.md).
     - f0_drift is met at every locked corner, worst -4.88 % at ss_hot_lowrc, with the drift
       measured by the -3 dB centre at every temperature (D6). The 4 % aim is missed.
   * - L4
     - THD margins of 0.4 to 0.8 dB, all HD2, source not measured apart.
     - serious
     - block_hd (``signoff sim``, schematic OTA and buffer) measures one OTA and one buffer at 50
       mV peak: the OTA gives HD2 of -39.2 (ss_cold) to -43.4 dBc (tt), the buffer -73.7 to
       -77.0 dBc, so the OTA is the source. The
       copy cascodes driven from the inputs took 10 dB off HD2 but were rejected for their start-up
       (doc/notes/ota-cascode-bootstrap.md).
     - thd is met at every corner, worst -40.25 dBc at ss_hot, and thd_mc at tt. The crossed
       corners give -43.0 dBc at worst.
   * - L5
     - The trim bench's f0 after trim is the trim procedure's own estimate.
     - minor
     - f0_err_pct comes from a dense sweep at the chosen code at 27 C, as the geometric centre of
       the -3 dB points, with the procedure's estimate printed beside it as f0_est_pct.
     - f0_trim and f0_trim_mc, met (-0.56 to +0.18 %). The response reader has tcltest cases.
   * - L6
     - The README's 200 mVpp figure was not the one that the run printed.
     - minor
     - The README's table is copied from the spec/table.md of the run that it names.
     - The README against the run it names, checked by reading each figure.
   * - L7
     - The crossed corners had not been run; ss_hot_lowrc has the thinnest margins.
     - serious
     - ss_hot_lowrc is a locked corner. ``make crossings`` runs the other three crossings on the
       extracted section and writes runs/crossings.md.
     - runs/crossings.md: function is missed at ff, low R and C, 85 C, 1.62 V (listed under
       crossings); ota_headroom is met there with 1.4 mV to spare.
   * - L8
     - On test-floor data a repeated frequency or a few tenths of a dB of noise breaks the peak fit
       and the verification.
     - serious
     - trim/ifpass_trim.tcl states a repeatability of 0.1 dB a reading (one standard
       deviation), fits a least-squares parabola over nine points 0.25 MHz apart, averages the
       readings of a frequency listed more than once and weighs the mean by their count, and
       refuses readings that scatter about a fit beyond three times the stated figure.
     - tests/trim: trim.test (repeated frequencies, the guard band), noise.test (seeded noise
       at and beyond 0.1 dB), record.test and tester.test; 76 cases pass, none listed as a miss.
   * - L9
     - The off units' bottom plates float near 0 V on switch leakage.
     - minor
     - Run, and the floating plates kept: a 2 MOhm res_high_po leak on each off plate moved HD2 by
       0.1 to 0.5 dB, part of it through a 0.2 to 0.4 dB lower gain, and moved f0 by -0.8 to
       -1.0 % through its own capacitance, at about 17,000 um2 of poly.
     - thd and tran at ss_cold and ff_hot on a copy with the leaks, compared with the product,
       on the schematic before the R_z change.
   * - L10
     - vbn reaches the OTA and the buffer and drives nothing.
     - minor
     - vbn was taken out of the OTA's and the buffer's ports. It now gates the triode half of R_z
       in each section.
     - The cells' port lists, and LVS of the section.
   * - D1
     - Half the step, the estimate, the centre offset and a guard band of a few tenths of a dB do
       not fit in 1 %, so the trim would refuse good parts.
     - serious
     - Half step 0.80 % + estimate 0.03 % + peak to -3 dB centre 0.07 % + guard band 0.10 % at
       a 1.6 % step, which leaves 0.1 dB a reading. The verification accepts within 1 % less
       the guard band and the centre offset, and a verified f0 within that band either side of
       the limit is measured again with 25 readings a frequency before the code is accepted or
       refused. The bank's step at code 10 is 1.8 % at ss_cold, so there the four terms add to
       1.05 % and parts whose best code lands more than 0.88 % off are refused, never returned
       (doc/notes/trim-slow-end-step.md). A smaller unit capacitor was not taken.
     - noise.test: 120 of 120 parts whose best code is 0.75 to 0.8 % off at the slow end are
       returned within 1 %, 106 of them after repeated readings. f0_trim at every corner.
   * - D2
     - A lighter shunt gate raises flicker as fast as it buys speed.
     - serious
     - Shunts and copies stay at l=1. The faster l=0.5 OTA was measured and not kept.
     - noise prints vn_flicker_in_uv, 115 uV at tt against the 100 uV budget (listed with noise).
   * - D3
     - Once the section is drawn, a patch to ip/ifp_ota.sp changes nothing that is simulated.
     - serious
     - layout/ifp_ota.tcl reads the OTA's sizes from ip/ifp_ota.sp, and the fault's build step
       remakes the layout, so the same slip reaches the extraction and LVS still matches.
     - The fault ota_mirror_full in signoff/ifpass.toml, caught by function_tt.
   * - D4
     - ota_stab would judge a bare schematic OTA with its wire estimates removed.
     - serious
     - ota_stab drives x of the section, holds its test port y at vcm through a 0 V source and
       reads the extracted ota1's output current. The drawn follower's well adds 58 fF at sa.
     - ota_stability on the extracted section at every corner. ota_headroom judges the
       schematic OTA in ota_op, because the extraction renumbers devices and their vdsat cannot
       be probed. DC headroom does not depend on wire capacitance.
   * - D5
     - The model's one cubic term makes odd harmonics only, while the filter's distortion is HD2.
     - serious
     - models/ifpass.sv has a quadratic and a cubic term at each section's input, fitted from
       HD2 and HD3 of a tone at 100 and 200 mVpp on the extracted section (benches/model_fit.tcl).
     - The model bench prints model_thd_dbc and model_thd200_dbc beside the section's own
       figures; the datasheet sets them beside the thd bench's.
   * - D6
     - Drift divided a peak-fit f0 by a -3 dB-centre f0.
     - minor
     - The trim bench uses the -3 dB centre of a dense sweep at -20, 27 and 85 C.
     - f0_drift, met (worst -4.88 %).
   * - D7
     - ota_stab's out_op_mv cannot fail, since its 0 V source holds the output.
     - minor
     - out_op_mv is gone; ota_stab prints iout_op_ua, the output current at the operating point,
       unjudged.
     - ota_stab, 14.6 uA at ff_hot, about 1.2 % of gm times 1 V.
   * - D8
     - The trim back end defined ifp_section twice once it was drawn.
     - minor
     - The back end includes a level only when the cell netlist does not define it, and the decks
       include no cell below the listed ones.
     - trim and thd run on the extracted section at every corner.
   * - D9
     - The plan gave R_d as 200 Ohm.
     - minor
     - 290 Ohm everywhere.
     - None needed.
   * - S1
     - Noise 273.6 uV at tt against 250 uV, 115 uV of it flicker; the levers of degeneration, gate
       area and capacitance had not been tried.
     - serious
     - The gyrator runs at 1.25 times the capacitance and 1/1.25 of R_E, with every OTA width and
       current scaled with gm. Each PMOS source is degenerated by 1.12 kOhm of res_high_po and
       mirrors a local reference, which cuts the PMOS share of the output noise from 21 % to
       under 10 % (doc/notes/ota-source-degeneration.md).
     - noise, met: 225.5 uV at tt, 93.8 uV of it flicker; the bench prints the five largest device
       groups. The 230 uV target is met, the 80 uV flicker target is missed. Closed.
   * - S2
     - Gain before trim +5.45 dB at ff_hot, +2.90 dB at ss_hot_lowrc, -3.85 dB at ss_hot.
     - serious
     - None yet. The lag is 3.9 to 5.7 deg at 20 MHz, raised by the degeneration and the driven
       copy cascodes, and 1.0 deg needs a changed output stage, which was not built.
     - function, missed and pending: +10.68 dB at ff_hot, +9.24 dB at ss_hot_lowrc, -3.35 dB at
       ss_cold. Open.
   * - S3
     - THD -40.24 dBc at ss_hot, all of it HD2 from the OTA; driven copy cascodes would not start.
     - serious
     - The copy cascodes are driven from the OTA's inputs, each in an isolated p-well with its body
       at its source, and a start-up nfet (w=0.5 l=4, gate on the shunt's gate, source on vss)
       beside each one sinks the copy's current when the gyrator sits with x low and y high. With
       its source on the copy instead, the operating point failed at ss_cold. R_z's poly half was
       lengthened for the 0.5 deg of lag that the cascodes add (doc/notes/ota-driven-cascode-startup.md).
     - thd, met: -45.2 dBc at ff_hot, so the -45 dBc target is met at every corner with 0.2 dB to
       spare; block_hd gives -48.5 to -55.4 dBc of OTA HD2, so the -50 dBc target is missed at
       ss_hot, ff_hot and ss_hot_lowrc. startup and its four own rows are met at every locked
       corner and, on a 100 us ramp, at ss_cold and ff_hot (``signoff sim`` at f3a6c12). The
       fault startup_device_off ties the start-up gates to vss and fails startup_level. Closed.
   * - S4
     - The bank steps 1.81 % at ss_cold from code 9 to 10, so parts 0.88 to 1 % off are refused.
     - serious
     - A 0.130 pF unit and an 8.05 pF fixed part, with the small bits stacked in the middle column
       of the drawn array and the bottom-plate lanes spaced, so the carries no longer stand out
       (doc/notes/capbank-low-end-step.md).
     - capbank prints every step: at most 1.48 % on the extracted section at both MIM extremes
       (``signoff sim signoff/ifpass.toml capbank --at temp=27`` at c4510ce). f0_trim, met: -0.51 %
       worst. The trim test verify-coarse-step returns a part half a 1.55 % step off; a best code
       0.9 % off (verify-coarse-0.9) is refused by the procedure's own budget and is a listed
       miss. Closed.
   * - S5
     - The buffer's level amplifier reaches 0.174 V at ss_cold, 24 mV from its limit.
     - moderate
     - None yet; it belongs to the drawing of the buffer.
     - buf_stab. Open.
   * - S6
     - Drift -4.88 % at ss_hot_lowrc, 0.12 % from the limit.
     - moderate
     - R_E is three short segments of res_high_po and R1 twelve of the same, so the contact heads,
       which carry no temperature coefficient in the kit's model, offset the body's coefficient,
       and Q still tracks.
     - f0_drift, met: -3.20 % worst (ss_cold and ss_hot), so the 4 % target is met. Closed.
   * - S7
     - The OTA's layout script searched for free tracks and jogs.
     - minor
     - layout/ifp_ota.tcl puts its trunks on fixed tracks relative to the straps they land on, and
       stops with an error when a size change moves a landing off its track.
     - make layout; DRC zero in KLayout and Magic, LVS matched (182 devices). Closed.
   * - E1
     - The before-trim budget used 1.4 dB a degree; at ff_hot a lag of 1.2 deg still gives 1.2 dB.
     - serious
     - The target is a lag of 1.0 deg and a gain after trim of at most -0.3 dB at ff_hot and
       ss_hot_lowrc.
     - gain after trim is +0.73 dB at ff_hot and -0.95 dB at ss_hot_lowrc; the -0.3 dB target is
       missed at ff_hot. Open with S2.
   * - E2
     - The levers fight at the corners: lag floor near 2.0 deg, degeneration costs loop gain and
       drift.
     - serious
     - The drift was taken by segmenting R_E and R1, which costs no loop gain; the PMOS sources were
       degenerated for noise and the shunts were left undegenerated for their headroom.
     - ota_stab's phase (3.9 to 5.7 deg) and xi (8.3 to 11.5), noise, f0_drift and ota_headroom at
       every corner. ota_headroom is missed at ss_hot_lowrc (46.5 mV) and pending. Open.
   * - E3
     - A 1.4 % average step cannot cover the kit's extremes with a one-unit LSB.
     - serious
     - The bank of S4; its largest step is 1.48 % on the extraction, and the 20 MHz code at 27 C
       keeps 3.1 codes to 4 and 3.3 codes to 59 at the kit's extremes.
     - capbank; trim_code, met: 7 to 57. On the schematic alone the fast extremes land within one
       code of 59, because the drawn wiring adds about 0.4 pF a node. Closed.
   * - E4
     - Standby current of 1 uA fails at ff_hot, and iref flows on with en low.
     - serious
     - Belongs to the power-down mode of the whole macro.
     - powerdown, not built. Open.
   * - E5
     - Drawing the whole macro breaks a probe, a bench and a fault.
     - serious
     - Belongs to the drawing of the whole macro.
     - tran under the planted faults; vcm_decoupling; the powerdown fault. Open.
   * - G1
     - A trimmed part's f0 moves with the supply, and no row saw it: at tt a part trimmed at 1.8 V
       reads -1.1 % at 1.62 V.
     - serious
     - The trim runs at 1.8 V and 27 C, which the datasheet states with f0 against vdd. The supply
       alone moves f0 by -0.84 to -0.91 % at 1.62 V, a quarter of it the PMOS sources' current and
       the rest the PMOS mirror; saturating the mirror's cascodes, longer devices where a vds follows
       vdd and more loop gain in the follower did not bring it to 0.3 % (doc/notes/f0-supply.md).
     - Own row f0_supply in the trim bench (trim at 1.8 V and 27 C, read at 1.62 and 1.98 V at every
       corner's process and passives). Missed: -1.23 % at tt and -1.52 % at ss_hot (trim bench at
       d25ddc3); in signoff/pending. Open.
   * - G2
     - The mirror's cascodes are in triode and no row judged them.
     - serious
     - ota_op now judges every saturated device, the mirror and both cascodes included, over the
       input range with the output swinging 50 mV either side of vcm. A vsg multiplier around a
       replica of the mirror device with wide cascodes and an l=0.5 mirror kept them 57 mV past
       Vdsat at the slow corners, but not at ff and 85 C (-48 mV), where no vcp can with an lvt
       mirror. It also removed the output conductance that had held Q down at ss_hot, and the gain
       after trim then spread 2.6 to 3.2 dB, so no R_z met the gain and noise rows together. The
       attempt was not kept (doc/notes/ota-mirror-cascode.md).
     - ota_headroom, missed: xpc1 -335 mV at ff_hot, -96 to -155 mV at tt, ss_hot and ss_hot_lowrc
       (signoff run at 9fd821a); in signoff/pending with three recorded attempts. Open.
   * - G3
     - The shunts keep 31 mV past Vdsat at ss_hot_lowrc.
     - serious
     - The degenerated PMOS sources gave back 15 mV. Followers at w=300 gave the shunts 70.9 mV at
       ss_hot_lowrc within the mirror attempt, and shunts at l=0.8 gave 73 mV but raised the noise
       by about 20 uV; neither is kept, because the first adds 0.3 deg of lag to the gain after
       trim of G2 and the second costs the noise row.
     - ota_headroom: the shunt keeps 46.5 mV at ss_hot_lowrc (ota_op at f888ec9). Open with G2.
   * - G4
     - The startup bench could not see the sections.
     - serious
     - The bench judges x1, y1, x2 and y2 against vcm, the supply current against the operating
       point, the output level and a small tone's gain, with a planted fault that leaves out the
       copy cascodes' start-up devices (doc/notes/startup-bench.md).
     - startup_level, startup_current, startup_tone and startup_out_level at the five corners and
       the three crossings, and with 100 us ramps at ss_cold and ff_hot; fault startup_device_off
       fails startup_level. Closed.
   * - G5
     - The function row was not yet shown out of reach.
     - serious
     - One combined attempt: shunts and copies at l=0.5, an all-triode R_z, the scaled gyrator and
       the degenerated PMOS sources. It came to -4.16 to +1.19 dB on the schematic at the cost of
       the noise row (292.5 uV); with noise met the best was +5.97 dB at ff_hot
       (doc/notes/filter-excess-phase.md, attempt 5).
     - function, missed: +10.68 dB at ff_hot; in signoff/pending as out of reach after three
       recorded attempts. Open.
   * - H1
     - Gain after trim +1.53 dB at ss_hot_1v98, 85 C.
     - minor
     - R_z as an lvt triode and a p+ diffusion, which rise with temperature like the lag.
     - gain at -20, 27 and 85 C, seven corners: +0.48 dB worst (da45837). Closed.
