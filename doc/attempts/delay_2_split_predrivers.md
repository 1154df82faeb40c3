# Delay attempt 2: split pre-drivers

## What changed
On the second cut's buffer and latch, the driver's first stage was split in two, each driving one device of the last stage, so that each last-stage device is turned off fast and turned on by its own pre-driver. The PMOS pre-driver has a strong pull-up (6.5 um PMOS against a 2 um NMOS) and the NMOS pre-driver a strong pull-down (7.5 um NMOS against a 2 um PMOS), both from B. The dummy stage on A carries the summed gate area. The last stage stays at 17 um of NMOS and 36 um of PMOS.

A second form, with the last stage's PMOS started by A and its NMOS by B, reached 889 ps rising and 999 ps falling at ss_hot with edges of 257 and 444 ps, and 4.8 mW at tt, in the scratch path deck of the first tuning. Only tt and ss_hot were run for it, so it is not the record here.

## Delays
Scratch ngspice runs of a copy of bench/path.sp with the split driver above in place of the second cut's pap_drv, nominal devices, each corner's model sections, supplies and temperature as in signoff/papshift.limits.toml.

| corner | delay_rise (ps) | delay_fall (ps) | rise (ps) | fall (ps) |
|---|---|---|---|---|
| tt | 733.0 | 594.4 | 113.7 | 116.2 |
| sf_cold | 783.3 | 715.6 | 92.2 | 95.6 |
| ss_hot | 1158 | 996.6 | 163.0 | 171.9 |
| fs_hot | 831.2 | 630.1 | 146.5 | 151.2 |
| ff_hot | 617.6 | 471.9 | 105.1 | 105.3 |

## Why it falls short
Each pre-driver drives its last-stage device with a weak edge in one direction, so the last stage switches later and the output edges miss 150 ps at ss_hot and fs_hot. The delay gains nothing, because the pre-drivers still wait for the slow rising latch node, and the rising delay grows by 130 to 190 ps against the second cut.
