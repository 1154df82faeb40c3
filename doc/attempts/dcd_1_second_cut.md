# DCD attempt 1: second cut, OUT from B alone

## What it was
The contention latch of the second cut (MN 48 um, MP 6/0.4 um, 24 fF kick capacitors), a buffer whose DB passed through a transmission gate alone, and a two-stage driver from B with a dummy stage on A. OUT rose on MP2 charging B and fell on MN2 pulling B down against MP2.

## DCD
`bash .ci/run` on a clean clone of commit 057b71c, row dcd, mean plus and minus three sigma of 16 samples, schematic.

| corner | dcd (ps) |
|---|---|
| tt | -29.4 to 4.6 |
| sf_cold | 13.6 to 59.4 |
| ss_hot | -18.8 to 38.3 |
| fs_hot | -70.5 to -31.0 |
| ff_hot | -44.4 to -13.4 |

## Why it falls short
The two OUT edges came from different kinds of latch event. The rising node follows MP, the falling one MN against MP, and their ratio runs from 5.9 at sf_cold to 1.1 at fs_hot, so nominal DCD ran from -51 ps to +37 ps before any mismatch.
