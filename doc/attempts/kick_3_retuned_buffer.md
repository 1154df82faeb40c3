# Kick attempt 3: a middle latch with the buffer retuned for its load

## What changed
MN1 and MN2 at 36 um in 18 gates, MP1 and MP2 at 7.3/0.62 um, CA and CB at 5.8 um a side (about 50 fF), and the buffer's gate retuned for the heavier load (XTN 2.5 um, XTP 4.8 um). Run on commit 2fcaba9 with `signoff sim signoff/papshift.toml path --corner C --samples 0 --schematic`, and `--samples 16` at ss_hot and sf_cold.

| corner | kick_b (mV) | kick_a (mV) | DCD (ps) | skew_rise, skew_fall (ps) | delay_rise (ps) |
|---|---|---|---|---|---|
| tt | 118.6 | 164.3 | -4.5 | 0.2, -0.6 | 1022 |
| sf_cold | 130.9 | 169.5 | -11.2 | 1.7, -2.8 | 1064 |
| ss_hot | 189.3 | 241.0 | 13.4 | 0.4, -3.9 | 1536 |
| fs_hot | 59.1 | 121.4 | -3.6 | -3.5, 5.0 | 1159 |
| ff_hot | 39.7 | 92.6 | -6.1 | -1.4, 2.0 | 871 |

Supplies at tt: 2.655 mW. DCD with 16 samples: -32.0 to 63.2 ps at ss_hot, -35.1 to 14.8 ps at sf_cold.

## Why it falls short
Every kick is in its own direction, but the dcd row misses at ss_hot. Widening one device by 2 % at ss_hot moved DCD by +20.9 ps (MP2), -20.6 ps (MP1), +13.3 ps (MN1), +2.1 ps (B's inverter NMOS) and -2.5 ps (XHN1), so the loads' mismatch sets the spread. Loads of the same W/L with 70 % more area (9.5/0.81 um) stopped the flip at ss_hot. A kick that wins needs capacitors that outweigh the pull-downs' coupling at 1.32 V, and at ss_hot the heavier node then leaves the flip to the loads' current, whose mismatch the row cannot carry. The latch keeps its 16 fF capacitors, and the kick rows stay pending.
