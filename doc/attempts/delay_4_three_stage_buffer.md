# Delay attempt 4: a three-stage buffer, and a hold on the last stage's gate

## What changed
Two changes were tried against the drawn core of commit 4072670, each on the path bench (`signoff sim signoff/papshift.toml path --corner C --samples 0 --schematic`).

The buffer went from four stages a path to three: one NAND2 of DIN and EN shared by both paths, then a transmission gate and an inverter to D, two inverters to DB, and a weak pair between the final inverters' inputs. It is kept (commit 2fcaba9).

The driver's hold was moved onto the last stage's gate: YB, set by an NMOS stack on B and A's complement and reset through one PMOS from a NAND of A and B's complement, drove the last stage directly, so the set took two stages after B and the reset three after A, against four and three. It ran with the four-stage buffer and was not kept.

| corner | drawn core, rise / fall (ps) | three-stage buffer, rise / fall (ps) | hold on the last gate, rise / fall (ps) |
|---|---|---|---|
| tt | 1005.9 / 999.7 | 962.7 / 956.6 | 830.3 / 835.8 |
| sf_cold | 1071.9 / 1064.4 | 1014.8 / 1003.3 | 939.0 / 941.7 |
| ss_hot | 1565.9 / 1567.0 | 1491.0 / 1496.5 | 1326.9 / 1326.6 |
| fs_hot | 1144.7 / 1145.2 | 1113.8 / 1110.2 | 920.5 / 928.1 |
| ff_hot | 845.9 / 850.7 | 820.8 / 818.2 | 688.9 / 695.4 |

The parts of the rising path with the three-stage buffer at tt are 140 ps from DIN to D (194 before), 96 ps from D to A, 269 ps for the latch and 458 ps for the driver (a `signoff sim` run of the path bench on commit 2fcaba9, schematic).

## Why it falls short
The buffer's gain is 43 ps at tt and 75 ps at ss_hot, and the latch and the driver's four hv stages keep the rest. The hold on the last stage's gate saves about 175 ps at tt and 240 ps at ss_hot, but its node carries the last stage's 96 fF of gate, so a rising B that stops short of the rail stalls it. An 800 ps pulse, the test mode's 40 % input, never set OUT at ss_hot (B peaked at 1.7 V for 320 ps and YB stalled at 1.1 to 1.2 V), where the landed hold lost 116 ps of it, and with a lighter latch no edge reached OUT at ss_hot at all. The stages before the last also drew 0.78 mW at tt against 0.68 mW. The delay rows stay out of reach, and the final figures are in README.md.
