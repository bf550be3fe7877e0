# ota_stab: bench faults found on the way

## Output current moved vcm
The first deck returned the OTA's output to the bias block's vcm1. About 1.5 uA of output offset current flowed into the 60 kOhm vcm filter and lifted vcm by 90 mV, which put the follower's source too high and reported a headroom of -700 mV. The output and inn now go to a stiff 0.9 V bench source, and the bias block still feeds the bias lines.

## PMOS saturation margin had the wrong sign
ngspice reports vds and vdsat of the kit's PMOS devices as positive magnitudes, so the PMOS margin is vds - vdsat like the NMOS one. The first deck negated vds and reported -700 mV.

## Overshoot below zero
With the l=1 mirrors the local loops are overdamped, and the step's peak never passes its final value. The first formula then printed a small negative overshoot, which a row with a lone maximum must not pass on. A response that never passes its final value now reads 0 %.
