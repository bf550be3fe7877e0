# Crossed corners

Made by `make crossings` at commit eacae11, which ran

```
signoff sim crossings/ifpass_crossings.toml tran trim thd ota_stab ota_op lead buf_stab startup --samples 0 -j 6 --out build/crossings
```

It exited with 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 error from 20.0 MHz after a 27 C trim (after trim) | at least -1, at most 1 | 0.4089 | % | ff_cold_highrc | -0.09 | 0.4089 | met on the schematic |
| trim code that the 27 C trim chooses | at least 4, at most 59 | 57 |  | ss_cold_lowrc | 6 | 57 | met on the schematic |
| f0 drift at -20 C and at 85 C from the 27 C trimmed f0 (after trim) | at least -5, at most 5 | -2.8336 | % | ss_cold_lowrc | -2.8336 | 2.4368 | met on the schematic |
| fourth-order -3 dB bandwidth at the corner's temperature (after trim) | at least 2, at most 4 | 2.4783 | MHz | ff_cold_highrc | 2.4783 | 3.1229 | met on the schematic |
| gain at f0 at the corner's temperature (after trim) | at least -4, at most 1 | 2.1889 | dB | ff_cold_highrc | -1.8411 | 2.1889 | missed on the schematic |
| THD of the output for a 100 mVpp input tone at f0 | at most -40 | -43.64 | dBc | ff_hot_lowrc_lowv | -67.037 | -43.64 | met on the schematic |
| THD for a 200 mVpp input tone at f0 (stretch) | at most -46 | -36.206 | dBc | ff_hot_lowrc_lowv | -50.937 | -36.206 | missed on the schematic (stretch) |
| rejection at 10.0 MHz relative to the gain at f0 (after trim, stretch) | at least 30 | 32.428 | dB | ff_hot_lowrc_lowv | 32.428 | 33.521 | met on the schematic (stretch) |
| transient gain of the whole filter for a 100 mVpp tone at its own f0, nominal code (before trim) | at least -4, at most 1 | 7.3475 | dB | ff_hot_lowrc_lowv | -3.1855 | 7.3475 | missed on the schematic |
| output DC level error from the 0.9 V signal ground | at least -30, at most 30 | -1.0812 | mV | ff_hot_lowrc_lowv | -1.0812 | 0.7948 | met on the schematic |
| overshoot of the OTA's output current for a small input step (local feedback loops) | at most 15 | 0.0097115 | % | ff_hot_lowrc_lowv | 0 | 0.0097115 | met on the schematic |
| overshoot of the buffer's level-hold loop for a small step of the 0.9 V reference | at most 15 | 0.18034 | % | ss_cold_lowrc | 0.016003 | 0.18034 | met on the schematic |
| from the end of a 1 us supply ramp until the output holds within 30 mV of 0.9 V | at most 20 | 4.7875 | us | ff_cold_highrc | 2.4314 | 4.7875 | met on the schematic |
| least vds beyond vdsat of every saturated OTA device, the mirror and its cascodes included, over a 100 mVpp input and a 100 mVpp output swing | at least 50 | -333.21 | mV | ff_hot_lowrc_lowv | -333.21 | 927.09 | missed on the schematic |
| x1, y1, x2 and y2 from their section's vcm, 14 us after a 1 us supply ramp | at least -50, at most 50 | 10.483 | mV | ff_hot_lowrc_lowv | -8.2701 | 10.483 | met on the schematic |
| supply current 14 us after a 1 us supply ramp against that of the operating point | at least -5, at most 5 | -2.2447 | % | ff_cold_highrc | -2.2447 | -0.23792 | met on the schematic |
| gain of a 20 mVpp tone after a 1 us supply ramp against the operating point's AC gain | at least -1, at most 1 | 0.039841 | dB | ff_hot_lowrc_lowv | -0.032832 | 0.039841 | met on the schematic |
| output DC level error from 0.9 V, 14 us after a 1 us supply ramp | at least -30, at most 30 | 2.3096 | mV | ff_cold_highrc | -0.7669 | 2.3096 | met on the schematic |
| f0 of a part trimmed at 1.8 V and 27 C, read at 1.62 and 1.98 V at 27 C | at least -1, at most 1 | -1.2137 | % | ff_cold_highrc | -1.2137 | 0.5445 | missed on the schematic |

## Figures a corner

```
trim ss_cold_lowrc: code=57, f0_err_pct=0.1265, f0_est_pct=0.1837, bw_mhz=3.0137..3.1003, gain_db=-1.8411..-1.6051, rej10_db=32.529, drift_pct=-2.8336..1.2546, f0_supply_pct=-0.6767..0.4661, supply_shift_pct=-0.7212..0.421
trim ff_cold_highrc: code=6, f0_err_pct=0.4089, f0_est_pct=0.4611, bw_mhz=2.4783..2.9861, gain_db=-0.4515..2.1889, rej10_db=33.521, drift_pct=-1.2282..2.0537, f0_supply_pct=-1.2137..0.4089, supply_shift_pct=-1.1301..0.4939
trim ff_hot_lowrc_lowv: code=54, f0_err_pct=-0.09, f0_est_pct=-0.0401, bw_mhz=2.8588..3.1229, gain_db=-1.6328..-0.825, rej10_db=32.428, drift_pct=-2.1632..2.4368, f0_supply_pct=-0.833..0.5445, supply_shift_pct=-0.9066..0.4699
thd ss_cold_lowrc: thd_dbc=-67.037, hd2_dbc=-69.198, hd3_dbc=-71.135, vout_mvpp=84.433, thd200_dbc=-50.937, hd2200_dbc=-53.427, hd3200_dbc=-54.755, vout200_mvpp=180.75, code=57, f0_mhz=20.276
thd ff_cold_highrc: thd_dbc=-52.724, hd2_dbc=-52.741, hd3_dbc=-76.72, vout_mvpp=95.923, thd200_dbc=-45.586, hd2200_dbc=-45.675, hd3200_dbc=-62.562, vout200_mvpp=199.82, code=6, f0_mhz=20.494
thd ff_hot_lowrc_lowv: thd_dbc=-43.64, hd2_dbc=-43.643, hd3_dbc=-74.958, vout_mvpp=92.212, thd200_dbc=-36.206, hd2200_dbc=-36.231, hd3200_dbc=-58.949, vout200_mvpp=197.3, code=54, f0_mhz=19.55
tran ss_cold_lowrc: gpk=3.5893, fl=2.521e+07, fh=2.8216e+07, f0_err_pct=33.353, vidle=0.90079, iidle=-0.0042561, vsupply=1.62, vdc_err_mv=0.7948, p_mw=6.8949, vpp=0.16498, gain_db=4.3486, vcm_pp=0.0011335, vcm_ripple_mv=1.1335
tran ff_cold_highrc: gpk=-3.2223, fl=1.4755e+07, fh=1.7508e+07, f0_err_pct=-19.639, vidle=0.90009, iidle=-0.004691, vsupply=1.98, vdc_err_mv=0.0864, p_mw=9.2882, vpp=0.069299, gain_db=-3.1855, vcm_pp=0.00025797, vcm_ripple_mv=0.25797
tran ff_hot_lowrc_lowv: gpk=5.9199, fl=2.3906e+07, fh=2.6374e+07, f0_err_pct=25.548, vidle=0.89892, iidle=-0.0045268, vsupply=1.62, vdc_err_mv=-1.0812, p_mw=7.3334, vpp=0.23301, gain_db=7.3475, vcm_pp=0.0014258, vcm_ripple_mv=1.4258
ota_stab ss_cold_lowrc: iout_op_ua=-0.40032, gm1=0.0017623, phase20=-4.1749, phase25=-5.2192, gm_re=0.95939, phase20_deg=-4.1749, phase25_deg=-5.2192, xi=9.4731, ibefore=-4.0032e-07, iafter=1.7214e-05, ipeak=1.7214e-05, overshoot_pct=0.003009
ota_stab ff_cold_highrc: iout_op_ua=4.4271, gm1=0.0013546, phase20=-3.6147, phase25=-4.5114, gm_re=0.97189, phase20_deg=-3.6147, phase25_deg=-4.5114, xi=12.706, ibefore=4.4271e-06, iafter=1.7971e-05, ipeak=1.797e-05, overshoot_pct=0
ota_stab ff_hot_lowrc_lowv: iout_op_ua=14.214, gm1=0.0016602, phase20=-5.8977, phase25=-7.3722, gm_re=0.93333, phase20_deg=-5.8977, phase25_deg=-7.3722, xi=8.584, ibefore=1.4214e-05, iafter=3.0792e-05, ipeak=3.0794e-05, overshoot_pct=0.0097115
buf_stab ss_cold_lowrc: gate_v=0.17331, rgate_v=0.17331, vout_avg=0.90079, vcm_avg=0.9, ibuf=0.00036495, rsrc_start=0.90142, rsrc_final=0.91151, rsrc_peak=0.91153, overshoot_pct=0.18034, amp_headroom_mv=23.31, vout_err_mv=0.7948, i_buf_ua=364.95
buf_stab ff_cold_highrc: gate_v=0.33821, rgate_v=0.33821, vout_avg=0.90009, vcm_avg=0.9, ibuf=0.00039571, rsrc_start=0.9002, rsrc_final=0.9102, rsrc_peak=0.9102, overshoot_pct=0.016003, amp_headroom_mv=188.21, vout_err_mv=0.0864, i_buf_ua=395.71
buf_stab ff_hot_lowrc_lowv: gate_v=0.51524, rgate_v=0.51524, vout_avg=0.89892, vcm_avg=0.9, ibuf=0.00037008, rsrc_start=0.90021, rsrc_final=0.91022, rsrc_peak=0.91023, overshoot_pct=0.097931, amp_headroom_mv=365.24, vout_err_mv=-1.0812, i_buf_ua=370.07
startup ss_cold_lowrc: gac_db=3.5196, ftone=2.65e+07, tlast=4.7592e-06, vhold=0.90098, vend=0.901, x1=0.90022, y1=0.89972, vcm1=0.9, x2=0.90022, y2=0.89996, vcm2=0.9, iend=-0.004246, missing=0, settle_us=3.7592, level_err_mv=-0.2764..0.2229, vout_err_mv=0.9974, idd_err_pct=-0.23792, idd_ma=4.246, tone_err_db=-0.0049595, tone_db=3.5147, ftone_mhz=26.5
startup ff_cold_highrc: gac_db=-3.2345, ftone=1.6e+07, tlast=5.7875e-06, vhold=0.90218, vend=0.90231, x1=0.8968, y1=0.90398, vcm1=0.90001, x2=0.8968, y2=0.90454, vcm2=0.90001, iend=-0.0045857, missing=0, settle_us=4.7875, level_err_mv=-3.2101..4.5291, vout_err_mv=2.3096, idd_err_pct=-2.2447, idd_ma=4.5857, tone_err_db=-0.032832, tone_db=-3.2674, ftone_mhz=16
startup ff_hot_lowrc_lowv: gac_db=5.845, ftone=2.5e+07, tlast=3.4314e-06, vhold=0.89921, vend=0.89923, x1=0.89174, y1=0.91049, vcm1=0.9, x2=0.89173, y2=0.91028, vcm2=0.9, iend=-0.0045147, missing=0, settle_us=2.4314, level_err_mv=-8.2701..10.483, vout_err_mv=-0.7669, idd_err_pct=-0.26752, idd_ma=4.5147, tone_err_db=0.039841, tone_db=5.8848, ftone_mhz=25
ota_op ss_cold_lowrc: sweep_points=33, headroom_mv=58.347..438.94
ota_op ff_cold_highrc: sweep_points=33, headroom_mv=-71.082..927.09
ota_op ff_hot_lowrc_lowv: sweep_points=33, headroom_mv=-333.21..594.6
lead ss_cold_lowrc: rz_ohm=90.667, re_ohm=544.39, lead_deg=9.4557
lead ff_cold_highrc: rz_ohm=108.22, re_ohm=717.46, lead_deg=8.5774
lead ff_hot_lowrc_lowv: rz_ohm=112.6, re_ohm=562.19, lead_deg=11.326
Not a sign-off. Schematic of ifp_bias, ifp_buf; runs in build/crossings/spec
```
