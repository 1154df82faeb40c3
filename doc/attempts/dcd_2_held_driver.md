# DCD attempt 2: both edges from rising latch nodes, held driver

## What changed
- The buffer has two paths of equal composition (gate, NAND2, gate, inverter for D; inverter, NOR2, gate, inverter for DB) with a weak cross-coupled pair, so D and DB have the same edges.
- pap_drv sets OUT when B rises and resets it when A rises, through a hold (a C-element on A and B's complement, reset by X), a mid stage and the last stage.
- The hold's reset stack is sized against the set path's extra inverter, and its keeper is long, so the balance holds at 85 C and 2.25 V.
- MP is 6.5/0.62 um (4 um2, W/L 10.5) to limit the latch's contention current, MN 40 um, and the kick capacitors 16 fF, because the power row's 3 mW left no room.

## DCD
Scratch ngspice runs of a copy of bench/path.sp on these netlists at each corner's models, schematic, 16 fixed-seed samples (seeds 1 to 16) with the kit's mismatch sections, mean plus and minus three sigma. The ss_hot line with pap_ls extracted is from `signoff sim signoff/papshift.toml path --corner ss_hot --samples 16`.

| corner | nominal (ps) | mean (ps) | sigma (ps) | three sigma (ps) |
|---|---|---|---|---|
| tt | -11.4 | -5.8 | 5.6 | -22.6 to 10.9 |
| sf_cold | -7.0 | -0.7 | 9.7 | -29.9 to 28.5 |
| ss_hot | -4.1 | 7.7 | 16.2 | -40.8 to 56.3 |
| ss_hot, pap_ls extracted | -2.4 | | | -50.6 to 55.4 |
| fs_hot | -9.3 | -2.7 | 6.7 | -22.7 to 17.3 |
| ff_hot | 3.4 | 7.4 | 5.1 | -7.8 to 22.7 |

## Why it falls short
The nominal spread over the five corners fell from 88 ps to 15 ps, and four corners hold 40 ps with mismatch. At ss_hot the whole path takes 1.6 ns and every stage turns slowly, so no single group dominates: switching the kit's mismatch off in the buffer, MN1 and MN2, MP1 and MP2, the rest of the latch or the driver, one group at a time, left sigma between 14.7 and 16.9 ps. A per-device run of 5 mV threshold steps gives 7.2 ps from threshold mismatch alone, led by MN1 and MN2 (3.2 ps each); most of the rest comes from the kit's 2 to 3 nm of gate-length mismatch, which area does not reduce.
