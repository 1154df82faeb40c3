# Delay attempt 3: second cut

## What changed
From the first cut, the buffer's D driver doubled to 24 um each way, MN1 and MN2 grew to 48 um in 24 narrow fingers for the least drain area, MP1 and MP2 to 6 um, and the last stage to 17 um of NMOS and 36 um of PMOS, sized at ss_hot for 150 ps edges. The kick capacitors stayed at 24 fF.

## Delays
`bash .ci/run` on a clean clone of commit 057b71c (`signoff run signoff/papshift.toml`), nominal devices, schematic with estimated wire loads. Scratch ngspice runs of the same path bench on that commit gave the same figures to 0.1 ps.

| corner | delay_rise (ps) | delay_fall (ps) | rise (ps) | fall (ps) |
|---|---|---|---|---|
| tt | 600.2 | 587.5 | 88.5 | 102.3 |
| sf_cold | 660.6 | 697.5 | 68.1 | 85.0 |
| ss_hot | 965.7 | 975.5 | 130.0 | 145.3 |
| fs_hot | 670.6 | 619.2 | 117.2 | 129.7 |
| ff_hot | 498.3 | 469.1 | 78.8 | 96.2 |

## Why it falls short
The parts of the rising path at ss_hot are 177 ps from DIN to D, 155 ps from D to A falling, 304 ps from A falling to B rising and 330 ps from B to OUT (scratch runs of the path bench on commit 057b71c). The buffer and the core-driven pull-down alone take 332 ps, because the hv NMOS gives about 21 uA/um with its gate at 1.08 V. A stronger latch load would speed the rising node but stop the flip at sf_cold, and more driver stages cost more than their taper saves (1251 ps at ss_hot with four stages, doc/failures.md).
