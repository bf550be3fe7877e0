Design review
=============

The plan was reviewed twice by reading and hand calculation, before any circuit existed. Each
finding below keeps its failing case, our fix or the reason for none, and the test or run that
covers it. Figures quoted as measured come from ``signoff run signoff/ifpass.toml`` on the
schematic (all four corners, ten mismatch samples at tt) unless a row names another run.
Findings R1 to R10 are from the first review, C1 to C4 from the second.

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
     - ota_stab prints gm_re at every corner: 0.97 (tt), 0.99 (ss_cold), 0.96 (ss_hot),
       0.95 (ff_hot). The body effect is gone. The 2 % aim is missed at the hot corners by the
       follower's and copies' output conductance, open with the corners. function_tt and
       trim_code are met.
   * - R2
     - A 1.5 GHz local loop lags about 1 deg at 20 MHz, each degree lifts a section's gain by
       1.4 dB, and the gain row fails.
     - serious
     - R_z in series with the bank at y cancels the nominal lag. It sits in the section, so
       ota_stab still judges the bare loops.
     - ota_stab prints phase20_deg: -3.2 (ss_cold) to -4.6 (ff_hot), more than planned because
       the mirrors went to l=1 for noise (doc/notes/ota-noise.md). R_z is about 100 Ohm. The
       gain and function rows fail at ff_hot and ss and are listed in signoff/pending
       (doc/notes/filter-excess-phase.md). The crossed corners are not run yet.
   * - R3
     - Shunt and mirror sized for low gm need 0.7 V of Vdsat where the follower's source sits
       near 0.3 V at ss_cold, so the shunt goes into triode.
     - serious
     - Shunt and copies sized for headroom first, nfet_01v8 at l=1.
     - ota_stab prints headroom_mv over a 100 mVpp input, held by the own row ota_headroom
       (at least 50 mV): 96 mV at ss_cold, 78 mV at ff_hot. ota_stab prints the noise factor
       xi: 12 at tt against a budget of 5. The noise row misses (271 uV) and is listed.
       thd is met at every corner (-40.8 dBc at ff_hot).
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
     - tran prints vcm_ripple_mv: 0.63 mV peak to peak at tt. The AC run with each vcm's
       decoupling doubled is not run yet (open).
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
     - thd prints HD2 and HD3 at both levels. HD2 dominates: -43.8 dBc at tt, so the budget is
       missed (open). thd_200mvpp misses (-38 dBc at tt), a stretch row.
   * - R10
     - With only capacitive load the OTA's output has no DC path and rails before the step.
     - minor
     - Output returned to a stiff 0.9 V through a 0 V source that reads its current.
     - ota_stab prints out_op_mv and iout_op_ua (2.4 uA at tt, 14 uA at ff_hot).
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
     - Not built yet. The layout must give each follower its own isolated p-well tied to its own
       source, matched as adjacent wells of the same orientation, with the deep n-well spacing
       and the well capacitance at node s in the area and stability budgets.
     - LVS and the extracted rows, with the layout (signoff/pending: layout).
   * - C4
     - The thd deck ran at the untrimmed f0, near 15 MHz at ss, where the OTAs' loop gain is
       higher than at 20 MHz.
     - serious
     - Fixed: the thd bench trims at 27 C with the production procedure and plays the tones at
       f0 of that code at the corner's own temperature.
     - thd and thd_mc, met (-40.8 dBc at ff_hot, code 50).
