# Crossed corners

Made by `make crossings` at commit 6c1087c, which ran

```
signoff sim crossings/ifpass_crossings.toml tran trim thd ota_stab ota_op lead buf_stab startup --samples 0 -j 6 --out build/crossings
```

It exited with 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 error from 20.0 MHz after a 27 C trim (after trim) | at least -1, at most 1 | 0.3822 | % | ff_cold_highrc | -0.0718 | 0.3822 | met on the schematic |
| trim code that the 27 C trim chooses | at least 4, at most 59 | 57 |  | ss_cold_lowrc | 6 | 57 | met on the schematic |
| f0 drift at -20 C and at 85 C from the 27 C trimmed f0 (after trim) | at least -5, at most 5 | -2.9424 | % | ss_cold_lowrc | -2.9424 | 2.5027 | met on the schematic |
| fourth-order -3 dB bandwidth at the corner's temperature (after trim) | at least 2, at most 4 | 2.7846 | MHz | ff_hot_lowrc_lowv | 2.7846 | 3.1864 | met on the schematic |
| gain at f0 at the corner's temperature (after trim) | at least -4, at most 1 | -0.3882 | dB | ff_hot_lowrc_lowv | -2.0607 | -0.3882 | met on the schematic |
| THD of the output for a 100 mVpp input tone at f0 | at most -40 | -43.261 | dBc | ff_hot_lowrc_lowv | -67.593 | -43.261 | met on the schematic |
| THD for a 200 mVpp input tone at f0 (stretch) | at most -46 | -35.536 | dBc | ff_hot_lowrc_lowv | -52.761 | -35.536 | missed on the schematic (stretch) |
| rejection at 10.0 MHz relative to the gain at f0 (after trim, stretch) | at least 30 | 32.077 | dB | ss_cold_lowrc | 32.077 | 33.024 | met on the schematic (stretch) |
| transient gain of the whole filter for a 100 mVpp tone at its own f0, nominal code (before trim) | at least -4, at most 1 | 8.3058 | dB | ff_hot_lowrc_lowv | -3.6249 | 8.3058 | missed on the schematic |
| output DC level error from the 0.9 V signal ground | at least -30, at most 30 | -1.0812 | mV | ff_hot_lowrc_lowv | -1.0812 | 0.7948 | met on the schematic |
| overshoot of the OTA's output current for a small input step (local feedback loops) | at most 15 | 0.0097718 | % | ff_hot_lowrc_lowv | 0 | 0.0097718 | met on the schematic |
| overshoot of the buffer's level-hold loop for a small step of the 0.9 V reference | at most 15 | 0.18034 | % | ss_cold_lowrc | 0.016003 | 0.18034 | met on the schematic |
| from the end of a 1 us supply ramp until the output holds within 30 mV of 0.9 V | at most 20 | 4.7813 | us | ff_cold_highrc | 2.4884 | 4.7813 | met on the schematic |
| least vds beyond vdsat of every saturated OTA device, the mirror and its cascodes included, over a 100 mVpp input and a 100 mVpp output swing | at least 50 | -333.21 | mV | ff_hot_lowrc_lowv | -333.21 | 927.09 | missed on the schematic |
| x1, y1, x2 and y2 from their section's vcm, 14 us after a 1 us supply ramp | at least -50, at most 50 | 10.483 | mV | ff_hot_lowrc_lowv | -8.2701 | 10.483 | met on the schematic |
| supply current 14 us after a 1 us supply ramp against that of the operating point | at least -5, at most 5 | -2.2479 | % | ff_cold_highrc | -2.2479 | -0.23829 | met on the schematic |
| gain of a 20 mVpp tone after a 1 us supply ramp against the operating point's AC gain | at least -1, at most 1 | 0.042062 | dB | ff_hot_lowrc_lowv | -0.034737 | 0.042062 | met on the schematic |
| output DC level error from 0.9 V, 14 us after a 1 us supply ramp | at least -30, at most 30 | 2.313 | mV | ff_cold_highrc | -0.7664 | 2.313 | met on the schematic |
| f0 of a part trimmed at 1.8 V and 27 C, read at 1.62 and 1.98 V at 27 C | at least -1, at most 1 | -1.2384 | % | ff_cold_highrc | -1.2384 | 0.5629 | missed on the schematic |

## Figures a corner

```
trim ss_cold_lowrc: code=57, f0_err_pct=0.0942, f0_est_pct=0.1507, bw_mhz=3.1864, gain_db=-2.0607, rej10_db=32.077, drift_pct=-2.9424..1.3334, f0_supply_pct=-0.7093..0.432, supply_shift_pct=-0.7203..0.4209
trim ff_cold_highrc: code=6, f0_err_pct=0.3822, f0_est_pct=0.4339, bw_mhz=3.0759, gain_db=-0.9469, rej10_db=33.024, drift_pct=-1.3626..2.1091, f0_supply_pct=-1.2384..0.3822, supply_shift_pct=-1.152..0.47
trim ff_hot_lowrc_lowv: code=54, f0_err_pct=-0.0718, f0_est_pct=-0.0217, bw_mhz=2.7846, gain_db=-0.3882, rej10_db=32.831, drift_pct=-2.2483..2.5027, f0_supply_pct=-0.8139..0.5629, supply_shift_pct=-0.9084..0.4671
thd ss_cold_lowrc: thd_dbc=-67.593, hd2_dbc=-69.394, hd3_dbc=-72.32, vout_mvpp=80.053, thd200_dbc=-52.761, hd2200_dbc=-55.457, hd3200_dbc=-56.303, vout200_mvpp=170.09, code=57, f0_mhz=20.286
thd ff_cold_highrc: thd_dbc=-53.152, hd2_dbc=-53.166, hd3_dbc=-77.99, vout_mvpp=90.542, thd200_dbc=-46.165, hd2200_dbc=-46.238, hd3200_dbc=-63.995, vout200_mvpp=187.67, code=6, f0_mhz=20.5
thd ff_hot_lowrc_lowv: thd_dbc=-43.261, hd2_dbc=-43.264, hd3_dbc=-74.204, vout_mvpp=97.281, thd200_dbc=-35.536, hd2200_dbc=-35.568, hd3200_dbc=-57.336, vout200_mvpp=210.69, code=54, f0_mhz=19.536
tran ss_cold_lowrc: gpk=3.0031, fl=2.5171e+07, fh=2.8285e+07, f0_err_pct=33.413, vidle=0.90079, iidle=-0.0042561, vsupply=1.62, vdc_err_mv=0.7948, p_mw=6.8949, vpp=0.15224, gain_db=3.6508, vcm_pp=0.0010889, vcm_ripple_mv=1.0889
tran ff_cold_highrc: gpk=-3.6609, fl=1.4725e+07, fh=1.7551e+07, f0_err_pct=-19.619, vidle=0.90009, iidle=-0.004691, vsupply=1.98, vdc_err_mv=0.0864, p_mw=9.2882, vpp=0.06588, gain_db=-3.6249, vcm_pp=0.00025913, vcm_ripple_mv=0.25913
tran ff_hot_lowrc_lowv: gpk=6.5293, fl=2.3929e+07, fh=2.6306e+07, f0_err_pct=25.446, vidle=0.89892, iidle=-0.0045268, vsupply=1.62, vdc_err_mv=-1.0812, p_mw=7.3334, vpp=0.26019, gain_db=8.3058, vcm_pp=0.0015289, vcm_ripple_mv=1.5289
ota_stab ss_cold_lowrc: iout_op_ua=-0.40032, gm1=0.0017623, phase20=-4.1746, phase25=-5.2189, gm_re=0.95939, phase20_deg=-4.1746, phase25_deg=-5.2189, xi=9.4758, ibefore=-4.0032e-07, iafter=1.7214e-05, ipeak=1.7214e-05, overshoot_pct=0.0030657
ota_stab ff_cold_highrc: iout_op_ua=4.4271, gm1=0.0013546, phase20=-3.6142, phase25=-4.5107, gm_re=0.97189, phase20_deg=-3.6142, phase25_deg=-4.5107, xi=12.714, ibefore=4.4271e-06, iafter=1.7971e-05, ipeak=1.797e-05, overshoot_pct=0
ota_stab ff_hot_lowrc_lowv: iout_op_ua=14.214, gm1=0.0016602, phase20=-5.8978, phase25=-7.3724, gm_re=0.93333, phase20_deg=-5.8978, phase25_deg=-7.3724, xi=8.5806, ibefore=1.4214e-05, iafter=3.0792e-05, ipeak=3.0794e-05, overshoot_pct=0.0097718
buf_stab ss_cold_lowrc: gate_v=0.17331, rgate_v=0.17331, vout_avg=0.90079, vcm_avg=0.9, ibuf=0.00036495, rsrc_start=0.90142, rsrc_final=0.91151, rsrc_peak=0.91153, overshoot_pct=0.18034, amp_headroom_mv=23.31, vout_err_mv=0.7948, i_buf_ua=364.95
buf_stab ff_cold_highrc: gate_v=0.33821, rgate_v=0.33821, vout_avg=0.90009, vcm_avg=0.9, ibuf=0.00039571, rsrc_start=0.9002, rsrc_final=0.9102, rsrc_peak=0.9102, overshoot_pct=0.016003, amp_headroom_mv=188.21, vout_err_mv=0.0864, i_buf_ua=395.71
buf_stab ff_hot_lowrc_lowv: gate_v=0.51524, rgate_v=0.51524, vout_avg=0.89892, vcm_avg=0.9, ibuf=0.00037008, rsrc_start=0.90021, rsrc_final=0.91022, rsrc_peak=0.91023, overshoot_pct=0.097931, amp_headroom_mv=365.24, vout_err_mv=-1.0812, i_buf_ua=370.07
startup ss_cold_lowrc: gac_db=2.9313, ftone=2.65e+07, tlast=4.739e-06, vhold=0.90098, vend=0.901, x1=0.90022, y1=0.89972, vcm1=0.9, x2=0.90022, y2=0.89996, vcm2=0.9, iend=-0.004246, missing=0, settle_us=3.739, level_err_mv=-0.2764..0.2229, vout_err_mv=0.9977, idd_err_pct=-0.23829, idd_ma=4.246, tone_err_db=-0.0026367, tone_db=2.9287, ftone_mhz=26.5
startup ff_cold_highrc: gac_db=-3.6735, ftone=1.6e+07, tlast=5.7813e-06, vhold=0.90218, vend=0.90231, x1=0.8968, y1=0.90398, vcm1=0.90001, x2=0.8968, y2=0.90454, vcm2=0.90001, iend=-0.0045856, missing=0, settle_us=4.7813, level_err_mv=-3.2101..4.5297, vout_err_mv=2.313, idd_err_pct=-2.2479, idd_ma=4.5856, tone_err_db=-0.034737, tone_db=-3.7083, ftone_mhz=16
startup ff_hot_lowrc_lowv: gac_db=6.4645, ftone=2.5e+07, tlast=3.4884e-06, vhold=0.89921, vend=0.89923, x1=0.89174, y1=0.91049, vcm1=0.9, x2=0.89173, y2=0.91028, vcm2=0.9, iend=-0.0045147, missing=0, settle_us=2.4884, level_err_mv=-8.2701..10.483, vout_err_mv=-0.7664, idd_err_pct=-0.26798, idd_ma=4.5147, tone_err_db=0.042062, tone_db=6.5066, ftone_mhz=25
ota_op ss_cold_lowrc: sweep_points=33, headroom_mv=58.347..438.94
ota_op ff_cold_highrc: sweep_points=33, headroom_mv=-71.082..927.09
ota_op ff_hot_lowrc_lowv: sweep_points=33, headroom_mv=-333.21..594.6
lead ss_cold_lowrc: rz_ohm=94.617, re_ohm=544.39, lead_deg=9.8598
lead ff_cold_highrc: rz_ohm=114.11, re_ohm=717.46, lead_deg=9.0372
lead ff_hot_lowrc_lowv: rz_ohm=109.26, re_ohm=562.19, lead_deg=10.998
Not a sign-off. Schematic of ifp_bias, ifp_buf; runs in build/crossings/spec
```
