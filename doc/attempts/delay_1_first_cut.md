# Delay attempt 1: first cut

## What changed
The plan's four-stage lv buffer became a NAND2 with one inverter to D and an always-on transmission gate to DB. The latch got MN1 and MN2 of 32 um against MP1 and MP2 of 4 um, with 24 fF kick capacitors. The driver has two hv stages from B, the first skewed to a low switching point, with an equal dummy stage on A.

## Delays
`signoff sim signoff/papshift.toml path --corner C --samples 0` in a checkout of commit a155f09, nominal devices, schematic with estimated wire loads.

| corner | delay_rise (ps) | delay_fall (ps) | rise (ps) | fall (ps) |
|---|---|---|---|---|
| tt | 685.1 | 680.8 | 86.9 | 97.8 |
| sf_cold | 801.2 | 871.5 | 67.6 | 81.1 |
| ss_hot | 1010.8 | 1140.8 | 127.3 | 138.8 |
| fs_hot | 754.7 | 688.1 | 114.5 | 124.5 |
| ff_hot | 569.6 | 527.0 | 78.6 | 91.9 |

## Why it falls short
Every corner misses 450 ps. The rising latch node charges through MP alone, and MP may be only about two thirds of MN's strength at sf_cold or the latch does not flip there. With about 2 fF of node capacitance for each um of MN, B rises at no more than about 5 mV/ps at ss_hot. After two lv stages and the core-driven pull-down, two hv stages into 150 fF plus the sampler add 330 ps or more at ss_hot.
