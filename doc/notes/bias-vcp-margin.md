# Bias: PMOS cascode margin and the vbp copy

ifp_bias makes vcp so that a unit PMOS source (pfet_01v8_lvt w=4 l=1, gate vbp) under a unit cascode (gate vcp) keeps at least 50 mV of vsd beyond its Vdsat, with the cascode's drain held at 0.9 V. The bias testbench (benches/bias.sp) builds exactly that stack and prints `casc_margin_mv` for the lower device and `casc_top_margin_mv` for the cascode.

## What failed

The first cut took vcp from a second unit diode dropped by 10 uA in 30 kOhm of res_high_po. At tt the lower device ended 7 mV short of saturation. The kit's BSIM4 Vdsat for this device at 10 uA is 0.27 V at tt and 0.33 V at ff_hot, well above the square-law overdrive we had assumed, and the cascode's body effect takes another 60 mV or so from the drop.

Lengthening the resistor to 42 kOhm fixed tt but not the spread. A resistor drop does not follow Vdsat over temperature, and the margin ran from 122 mV at ss_cold down to 13 mV at ff_hot.

The same runs showed the stack carrying 6 to 10 % less than the copy feeding the vbp diode. The diode sat at vsd = vsg (about 0.75 V), while the stack's lower device sat near 0.35 V, so channel-length modulation alone made the difference.

## Fix

The vbp diode now sits under its own unit cascode on vcp, with its gate taken from the cascode's drain (the usual wide-swing mirror input). It runs at the same vsd as every cascoded PMOS source, and the stack current now tracks the NMOS copy within 0.3 %.

vcp comes from a narrow diode (w=0.7 l=1) plus 10 uA in about 7 kOhm. The narrow device adds about 1.4 overdrives to vsg, which follows Vdsat with temperature, and the small resistor covers the 50 mV and the body effect.

Moving vbp changed the current of the 2-unit PMOS in the vcn replica, and vcn - vref rose to about 180 mV. The replica's resistor was shortened to 6.8 kOhm to bring it back to 150 mV.

## Results

Scratch runs with the kit's corner models (signoff does not list the bias testbench yet).

| Corner | casc_margin_mv | casc_top_margin_mv | vcn_minus_vref_mv | i_vdd_ua |
|---|---|---|---|---|
| tt | 85.2 | 266.9 | 151.1 | 92.3 |
| ss_cold | 100.0 | 159.2 | 150.0 | 92.4 |
| ss_hot | 96.3 | 18.9 | 146.4 | 92.2 |
| ff_hot | 56.6 | 366.5 | 156.1 | 92.6 |

Note that the window is narrow. At 1.62 V the stack has 0.72 V for two devices whose Vdsat is near 0.3 V each, so only about 115 mV is left to share between the two margins at ss_hot. A longer vcp resistor helps ff_hot and costs the cascode at ss_hot one for one.

The NMOS copy that feeds the vbp diode is not cascoded. Its vds is vbp, which reaches 1.36 V at ff_hot against 0.75 V on the reference diode, so it runs 4.2 % high there (1.9 % at tt, -0.9 % at ss_cold). A cascode cannot fit at ss_cold, where vbp is already below vbn.
