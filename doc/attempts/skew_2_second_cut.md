# D to DB skew attempt 2: second cut

## What changed
The D driver doubled to 24 um each way, so D falling kept pace with DB rising through the gate.

## Skew
`bash .ci/run` on a clean clone of commit 057b71c.

| corner | skew_rise (ps) | skew_fall (ps) |
|---|---|---|
| tt | -0.5 | 7.1 |
| sf_cold | 5.9 | -6.4 |
| ss_hot | -2.6 | 15.8 |
| fs_hot | -7.4 | 12.1 |
| ff_hot | -1.7 | 3.1 |

## Why it falls short
D rose on a PMOS while DB fell on an NMOS, so the skewed corners moved the two edges apart, and DB's edge stayed 175 ps against 67 ps for D at tt.
