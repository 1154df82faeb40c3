# Kick attempt 1: larger kick capacitors on the landed latch

## What changed
CA and CB grew from 3.3 um to 5.5 um a side (16 fF to about 45 fF), with MN1 and MN2 at 40 um and MP1 and MP2 at 8.1/0.62 um as landed, behind the three-stage buffer of commit 2fcaba9. The figures come from `signoff sim signoff/papshift.toml path --corner C --samples 0 --schematic` on commit 2fcaba9 with only the capacitor sides changed, and the dcd row from the same bench with `--samples 16` at ss_hot.

| corner | kick_b (mV) | kick_a (mV) | DCD (ps) | delay_rise (ps) |
|---|---|---|---|---|
| tt | 67.7 | 97.2 | -4.1 | 1006 |
| sf_cold | 91.3 | 118.0 | -12.1 | 1047 |
| ss_hot | 146.8 | 185.9 | 12.6 | 1527 |
| fs_hot | -3.0 | 40.4 | -0.6 | 1145 |
| ff_hot | -24.7 | 12.6 | -4.2 | 857 |

Supplies at tt over two periods of 1010: 2.728 mW, against 2.691 mW with 16 fF. DCD at ss_hot with 16 samples: -26.1 to 54.3 ps at mean and three sigma. The isolated 500 ps pulse (bench/pulse.sp) no longer reached OUT at tt (loss 503 ps, against 84 ps with 16 fF).

## Why it falls short
At fs_hot and ff_hot the core supply is 1.32 V, so MN2's channel charge, which DB's fall pulls off B, grows with it, and 45 fF still loses at those corners. The larger node also slows the rising latch node at ss_hot, where the dcd row's three-sigma bound passes 40 ps, and it costs 37 uW.
