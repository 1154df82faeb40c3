# D to DB skew attempt 1: first cut

## What it was
A NAND2 of DIN and EN, an inverter to D, and an always-on transmission gate to DB, with a weak cross-coupled pair between D and DB.

## Skew
`signoff sim signoff/papshift.toml path --corner C --samples 0` in a checkout of commit a155f09.

| corner | skew_rise (ps) | skew_fall (ps) |
|---|---|---|
| tt | 3.4 | -16.4 |
| sf_cold | 12.6 | -34.3 |
| ss_hot | 10.8 | -18.8 |
| fs_hot | -4.2 | -8.4 |
| ff_hot | 1.6 | -14.9 |

## Why it falls short
DB rose through the gate on the NAND's fast PMOS while D fell on the inverter's NMOS, and DB's edge through the gate alone was two to three times slower than D's.
