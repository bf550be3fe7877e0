# Crossed corners

Made by `make crossings` at commit 95a542e, which ran

```
signoff sim crossings/ifpass_crossings.toml tran trim thd ota_stab ota_op lead buf_stab startup --samples 0 -j 6 --out build/crossings
```

It exited with 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 error from 20.0 MHz after a 27 C trim (after trim) | at least -1, at most 1 | -0.8366 | % | ff_cold_highrc | -0.8366 | -0.1884 | met on the schematic |
| trim code that the 27 C trim chooses | at least 4, at most 59 | 10 |  | ff_cold_highrc | 10 | 50 | met on the schematic |
| f0 drift at -20 C and at 85 C from the 27 C trimmed f0 (after trim) | at least -5, at most 5 | -4.8753 | % | ss_cold_lowrc | -4.8753 | 3.9934 | met on the schematic |
| fourth-order -3 dB bandwidth at the corner's temperature (after trim) | at least 2, at most 4 | 3.398 | MHz | ss_cold_lowrc | 3.0148 | 3.398 | met on the schematic |
| gain at f0 at the corner's temperature (after trim) | at least -4, at most 1 | -2.683 | dB | ss_cold_lowrc | -2.683 | -1.6846 | met on the schematic |
| THD of the output for a 100 mVpp input tone at f0 | at most -40 | -41.708 | dBc | ff_hot_lowrc_lowv | -45.849 | -41.708 | met on the schematic |
| THD for a 200 mVpp input tone at f0 (stretch) | at most -46 | -34.375 | dBc | ff_hot_lowrc_lowv | -38.119 | -34.375 | missed on the schematic (stretch) |
| rejection at 10.0 MHz relative to the gain at f0 (after trim, stretch) | at least 30 | 30.355 | dB | ff_hot_lowrc_lowv | 30.355 | 32.573 | met on the schematic (stretch) |
| transient gain of the whole filter for a 100 mVpp tone at its own f0, nominal code (before trim) | at least -4, at most 1 | 2.9285 | dB | ff_hot_lowrc_lowv | -3.7603 | 2.9285 | missed on the schematic |
| output DC level error from the 0.9 V signal ground | at least -30, at most 30 | -1.0812 | mV | ff_hot_lowrc_lowv | -1.0812 | 0.7948 | met on the schematic |
| overshoot of the OTA's output current for a small input step (local feedback loops) | at most 15 | 0.0013704 | % | ff_hot_lowrc_lowv | 0 | 0.0013704 | met on the schematic |
| overshoot of the buffer's level-hold loop for a small step of the 0.9 V reference | at most 15 | 0.17835 | % | ss_cold_lowrc | 0.015002 | 0.17835 | met on the schematic |
| from the end of a 1 us supply ramp until the output holds within 30 mV of 0.9 V | at most 20 | 3.512 | us | ff_cold_highrc | 1.5632 | 3.512 | met on the schematic |
| least vds beyond vdsat of every saturated OTA device over a 100 mVpp input, at every corner | at least 50 | 51.382 | mV | ff_hot_lowrc_lowv | 51.382 | 927.94 | met on the schematic |

## Figures a corner

```
trim ss_cold_lowrc: code=50, f0_err_pct=-0.1884, f0_est_pct=-0.1024, bw_mhz=3.398, gain_db=-2.683, rej10_db=31.603, drift_pct=-4.8753..3.031
trim ff_cold_highrc: code=10, f0_err_pct=-0.8366, f0_est_pct=-0.7452, bw_mhz=3.1906, gain_db=-1.7258, rej10_db=32.573, drift_pct=-3.1692..3.6844
trim ff_hot_lowrc_lowv: code=48, f0_err_pct=-0.4495, f0_est_pct=-0.3705, bw_mhz=3.0148, gain_db=-1.6846, rej10_db=30.355, drift_pct=-4.1636..3.9934
thd ss_cold_lowrc: thd_dbc=-45.027, hd2_dbc=-45.036, hd3_dbc=-71.817, vout_mvpp=73.631, thd200_dbc=-36.439, hd2200_dbc=-36.485, hd3200_dbc=-56.699, vout200_mvpp=146.19, code=50, f0_mhz=20.567
thd ff_cold_highrc: thd_dbc=-45.849, hd2_dbc=-45.852, hd3_dbc=-78.266, vout_mvpp=82.255, thd200_dbc=-38.119, hd2200_dbc=-38.135, hd3200_dbc=-62.899, vout200_mvpp=165.29, code=10, f0_mhz=20.563
thd ff_hot_lowrc_lowv: thd_dbc=-41.708, hd2_dbc=-41.708, hd3_dbc=-83.999, vout_mvpp=82.695, thd200_dbc=-34.375, hd2200_dbc=-34.378, hd3200_dbc=-69.453, vout200_mvpp=167.37, code=48, f0_mhz=19.081
tran ss_cold_lowrc: gpk=0.77747, fl=2.5013e+07, fh=2.862e+07, f0_err_pct=33.779, vidle=0.90079, iidle=-0.0039841, vsupply=1.62, vdc_err_mv=0.7948, p_mw=6.4542, vpp=0.11102, gain_db=0.90793, vcm_pp=0.0010519, vcm_ripple_mv=1.0519
tran ff_cold_highrc: gpk=-3.7716, fl=1.4872e+07, fh=1.7711e+07, f0_err_pct=-18.853, vidle=0.90009, iidle=-0.0043011, vsupply=1.98, vdc_err_mv=0.0864, p_mw=8.5161, vpp=0.064861, gain_db=-3.7603, vcm_pp=0.00050095, vcm_ripple_mv=0.50095
tran ff_hot_lowrc_lowv: gpk=2.7314, fl=2.2833e+07, fh=2.5786e+07, f0_err_pct=21.324, vidle=0.89892, iidle=-0.0040163, vsupply=1.62, vdc_err_mv=-1.0812, p_mw=6.5064, vpp=0.1401, gain_db=2.9285, vcm_pp=0.0014468, vcm_ripple_mv=1.4468
ota_stab ss_cold_lowrc: iout_op_ua=-0.50235, gm1=0.0014466, phase20=-3.3346, phase25=-4.1683, gm_re=0.96769, phase20_deg=-3.3346, phase25_deg=-4.1683, xi=10.654, ibefore=-5.0235e-07, iafter=1.3914e-05, ipeak=1.3914e-05, overshoot_pct=0
ota_stab ff_cold_highrc: iout_op_ua=3.5789, gm1=0.00111, phase20=-2.8757, phase25=-3.5886, gm_re=0.99383, phase20_deg=-2.8757, phase25_deg=-3.5886, xi=14.749, ibefore=3.5789e-06, iafter=1.4656e-05, ipeak=1.4656e-05, overshoot_pct=0
ota_stab ff_hot_lowrc_lowv: iout_op_ua=11.226, gm1=0.0013174, phase20=-4.9444, phase25=-6.1798, gm_re=0.93024, phase20_deg=-4.9444, phase25_deg=-6.1798, xi=9.325, ibefore=1.1226e-05, iafter=2.4361e-05, ipeak=2.4361e-05, overshoot_pct=0.0013704
buf_stab ss_cold_lowrc: gate_v=0.17331, rgate_v=0.17331, vout_avg=0.90079, vcm_avg=0.9, ibuf=0.00036495, rsrc_start=0.90142, rsrc_final=0.91151, rsrc_peak=0.91153, overshoot_pct=0.17835, amp_headroom_mv=23.31, vout_err_mv=0.7948, i_buf_ua=364.95
buf_stab ff_cold_highrc: gate_v=0.33821, rgate_v=0.33821, vout_avg=0.90009, vcm_avg=0.9, ibuf=0.00039571, rsrc_start=0.9002, rsrc_final=0.9102, rsrc_peak=0.9102, overshoot_pct=0.015002, amp_headroom_mv=188.21, vout_err_mv=0.0864, i_buf_ua=395.71
buf_stab ff_hot_lowrc_lowv: gate_v=0.51524, rgate_v=0.51524, vout_avg=0.89892, vcm_avg=0.9, ibuf=0.00037008, rsrc_start=0.90021, rsrc_final=0.91022, rsrc_peak=0.91023, overshoot_pct=0.096932, amp_headroom_mv=365.24, vout_err_mv=-1.0812, i_buf_ua=370.07
startup ss_cold_lowrc: tlast=4.2332e-06, settle_us=3.2332, vend=0.9008
startup ff_cold_highrc: tlast=4.512e-06, settle_us=3.512, vend=0.90015
startup ff_hot_lowrc_lowv: tlast=2.5632e-06, settle_us=1.5632, vend=0.89892
ota_op ss_cold_lowrc: headroom_mv=90.791..579.08
ota_op ff_cold_highrc: headroom_mv=132.61..927.94
ota_op ff_hot_lowrc_lowv: headroom_mv=51.382..550.92
lead ss_cold_lowrc: rz_ohm=98.436, re_ohm=668.96, lead_deg=8.3709
lead ff_cold_highrc: rz_ohm=115.15, re_ohm=895.37, lead_deg=7.3283
lead ff_hot_lowrc_lowv: rz_ohm=116.94, re_ohm=706.12, lead_deg=9.4033
Not a sign-off. Schematic of ifp_bias, ifp_buf; runs in build/crossings/spec
```
