# D to DB skew attempt 3: paths of equal composition

## What changed
D passes a gate, a NAND2 with EN, a second gate and an inverter; DB passes an inverter, a NOR2 with EN's complement, a gate and an inverter. Each edge crosses two NMOS-type and two PMOS-type stages, both final inverters see the same gate, and the NAND's NMOS stack and the NOR's PMOS stack are twice the single devices. The cross-coupled pair was tried at 1/2, 1.5/3, 2/4 and 3/6 um.

## Skew
Scratch ngspice runs of a copy of bench/path.sp on the final netlists, schematic, with the pair at 2/4 um. The ss_hot line with pap_ls extracted is from `signoff sim signoff/papshift.toml path --corner ss_hot --samples 0`.

| corner | skew_rise (ps) | skew_fall (ps) |
|---|---|---|
| tt | 0.6 | 2.5 |
| sf_cold | 5.5 | -1.6 |
| ss_hot | 2.1 | 3.5 |
| ss_hot, pap_ls extracted | -0.3 | 6.2 |
| fs_hot | -4.7 | 8.0 |
| ff_hot | -3.7 | 5.6 |

## Why it falls short
The two paths now agree within 2 ps and their edges within 4 ps, but inside each path the rising output leads the falling one by a margin that moves about 10 ps between sf_cold and fs_hot. The final inverter dominates each path's delay, and its PMOS against NMOS weight follows the process skew. A stronger cross-coupled pair did not narrow it (3/6 um gave 9.0 ps at fs_hot) and slowed the D and DB edges.
