# Crossed corners

Made by `make crossings` at commit 744ba67, which ran

```
signoff sim crossings/ifpass_crossings.toml tran trim thd ota_stab ota_op lead buf_stab startup --samples 0 -j 4 --out build/crossings
```

It exited with 1.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| f0 error from 20.0 MHz after a 27 C trim (after trim) | at least -1, at most 1 | -0.4682 | % | ff_hot_lowrc_lowv | -0.4682 | -0.2845 | met on the schematic |
| trim code that the 27 C trim chooses | at least 4, at most 59 | 10 |  | ff_cold_highrc | 10 | 50 | met on the schematic |
| f0 drift at -20 C and at 85 C from the 27 C trimmed f0 (after trim) | at least -5, at most 5 | -4.753 | % | ss_cold_lowrc | -4.753 | 3.8592 | met on the schematic |
| fourth-order -3 dB bandwidth at the corner's temperature (after trim) | at least 2, at most 4 | 3.4114 | MHz | ss_cold_lowrc | 2.9769 | 3.4114 | met on the schematic |
| gain at f0 at the corner's temperature (after trim) | at least -4, at most 1 | -2.794 | dB | ss_cold_lowrc | -2.794 | -1.5549 | met on the schematic |
| THD of the output for a 100 mVpp input tone at f0 | at most -40 | -41.819 | dBc | ff_hot_lowrc_lowv | -46.307 | -41.819 | met on the schematic |
| THD for a 200 mVpp input tone at f0 (stretch) | at most -46 | -34.423 | dBc | ff_hot_lowrc_lowv | -38.678 | -34.423 | missed on the schematic (stretch) |
| rejection at 10.0 MHz relative to the gain at f0 (after trim, stretch) | at least 30 | 30.65 | dB | ff_hot_lowrc_lowv | 30.65 | 32.326 | met on the schematic (stretch) |
| transient gain of the whole filter for a 100 mVpp tone at its own f0, nominal code (before trim) | at least -4, at most 1 | 3.0763 | dB | ff_hot_lowrc_lowv | -3.9741 | 3.0763 | missed on the schematic |
| output DC level error from the 0.9 V signal ground | at least -30, at most 30 | -1.0812 | mV | ff_hot_lowrc_lowv | -1.0812 | 0.7948 | met on the schematic |
| overshoot of the OTA's output current for a small input step (local feedback loops) | at most 15 | 0 | % | ss_cold_lowrc | 0 | 0 | met on the schematic |
| overshoot of the buffer's level-hold loop for a small step of the 0.9 V reference | at most 15 | 0.18034 | % | ss_cold_lowrc | 0.016003 | 0.18034 | met on the schematic |
| from the end of a 1 us supply ramp until the output holds within 30 mV of 0.9 V | at most 20 | 3.5113 | us | ff_cold_highrc | 1.6298 | 3.5113 | met on the schematic |
| least vds beyond vdsat of every saturated OTA device over a 100 mVpp input, at every corner | at least 50 | 56.757 | mV | ff_hot_lowrc_lowv | 56.757 | 927.81 | met on the schematic |

## Figures a corner

```
trim ss_cold_lowrc: code=50, f0_err_pct=-0.2845, f0_est_pct=-0.2261, bw_mhz=3.4114, gain_db=-2.794, rej10_db=31.464, drift_pct=-4.753..2.9686
trim ff_cold_highrc: code=10, f0_err_pct=-0.3208, f0_est_pct=-0.2736, bw_mhz=3.2705, gain_db=-1.9999, rej10_db=32.326, drift_pct=-2.9929..3.5613
trim ff_hot_lowrc_lowv: code=48, f0_err_pct=-0.4682, f0_est_pct=-0.42, bw_mhz=2.9769, gain_db=-1.5549, rej10_db=30.65, drift_pct=-3.9682..3.8592
thd ss_cold_lowrc: thd_dbc=-45.277, hd2_dbc=-45.286, hd3_dbc=-72.114, vout_mvpp=72.655, thd200_dbc=-36.747, hd2200_dbc=-36.792, hd3200_dbc=-57.054, vout200_mvpp=144.13, code=50, f0_mhz=20.535
thd ff_cold_highrc: thd_dbc=-46.307, hd2_dbc=-46.31, hd3_dbc=-78.355, vout_mvpp=79.655, thd200_dbc=-38.678, hd2200_dbc=-38.694, hd3200_dbc=-63.477, vout200_mvpp=159.92, code=10, f0_mhz=20.646
thd ff_hot_lowrc_lowv: thd_dbc=-41.819, hd2_dbc=-41.819, hd3_dbc=-84.602, vout_mvpp=83.907, thd200_dbc=-34.423, hd2200_dbc=-34.426, hd3200_dbc=-69.437, vout200_mvpp=169.79, code=48, f0_mhz=19.116
tran ss_cold_lowrc: gpk=0.58571, fl=2.5008e+07, fh=2.8655e+07, f0_err_pct=33.846, vidle=0.90079, iidle=-0.004794, vsupply=1.62, vdc_err_mv=0.7948, p_mw=7.7663, vpp=0.1084, gain_db=0.70095, vcm_pp=0.0012713, vcm_ripple_mv=1.2713
tran ff_cold_highrc: gpk=-3.9837, fl=1.4893e+07, fh=1.7788e+07, f0_err_pct=-18.617, vidle=0.90009, iidle=-0.0051593, vsupply=1.98, vdc_err_mv=0.0864, p_mw=10.215, vpp=0.063284, gain_db=-3.9741, vcm_pp=0.00060604, vcm_ripple_mv=0.60604
tran ff_hot_lowrc_lowv: gpk=2.8805, fl=2.2944e+07, fh=2.5864e+07, f0_err_pct=21.802, vidle=0.89892, iidle=-0.0048162, vsupply=1.62, vdc_err_mv=-1.0812, p_mw=7.8023, vpp=0.1425, gain_db=3.0763, vcm_pp=0.0017823, vcm_ripple_mv=1.7823
ota_stab ss_cold_lowrc: iout_op_ua=-0.63988, gm1=0.0018047, phase20=-3.3148, phase25=-4.1435, gm_re=0.96813, phase20_deg=-3.3148, phase25_deg=-4.1435, xi=10.767, ibefore=-6.3988e-07, iafter=1.7345e-05, ipeak=1.7345e-05, overshoot_pct=0
ota_stab ff_cold_highrc: iout_op_ua=4.3363, gm1=0.0013864, phase20=-2.8759, phase25=-3.589, gm_re=0.99404, phase20_deg=-2.8759, phase25_deg=-3.589, xi=14.871, ibefore=4.3363e-06, iafter=1.8171e-05, ipeak=1.8171e-05, overshoot_pct=0
ota_stab ff_hot_lowrc_lowv: iout_op_ua=13.649, gm1=0.0016505, phase20=-4.923, phase25=-6.1527, gm_re=0.93273, phase20_deg=-4.923, phase25_deg=-6.1527, xi=9.4248, ibefore=1.3649e-05, iafter=3.0105e-05, ipeak=3.0105e-05, overshoot_pct=0
buf_stab ss_cold_lowrc: gate_v=0.17331, rgate_v=0.17331, vout_avg=0.90079, vcm_avg=0.9, ibuf=0.00036495, rsrc_start=0.90142, rsrc_final=0.91151, rsrc_peak=0.91153, overshoot_pct=0.18034, amp_headroom_mv=23.31, vout_err_mv=0.7948, i_buf_ua=364.95
buf_stab ff_cold_highrc: gate_v=0.33821, rgate_v=0.33821, vout_avg=0.90009, vcm_avg=0.9, ibuf=0.00039571, rsrc_start=0.9002, rsrc_final=0.9102, rsrc_peak=0.9102, overshoot_pct=0.016003, amp_headroom_mv=188.21, vout_err_mv=0.0864, i_buf_ua=395.71
buf_stab ff_hot_lowrc_lowv: gate_v=0.51524, rgate_v=0.51524, vout_avg=0.89892, vcm_avg=0.9, ibuf=0.00037008, rsrc_start=0.90021, rsrc_final=0.91022, rsrc_peak=0.91023, overshoot_pct=0.097931, amp_headroom_mv=365.24, vout_err_mv=-1.0812, i_buf_ua=370.07
startup ss_cold_lowrc: tlast=4.2943e-06, settle_us=3.2943, vend=0.9008
startup ff_cold_highrc: tlast=4.5113e-06, settle_us=3.5113, vend=0.90015
startup ff_hot_lowrc_lowv: tlast=2.6298e-06, settle_us=1.6298, vend=0.89892
ota_op ss_cold_lowrc: headroom_mv=90.878..578.8
ota_op ff_cold_highrc: headroom_mv=136.16..927.81
ota_op ff_hot_lowrc_lowv: headroom_mv=56.757..550.82
lead ss_cold_lowrc: rz_ohm=79.146, re_ohm=536.43, lead_deg=8.3929
lead ff_cold_highrc: rz_ohm=94.505, re_ohm=716.98, lead_deg=7.5088
lead ff_hot_lowrc_lowv: rz_ohm=91.824, re_ohm=565.11, lead_deg=9.2293
Not a sign-off. Schematic of ifp_bias, ifp_buf; runs in build/crossings/spec
```
