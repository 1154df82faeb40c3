# Power attempt 4: a three-stage buffer, and lighter latches

## What changed
The buffer went from four stages a path to three, from one shared NAND2, with final inverters of 8/12 um against 12.25/14.5 um (commit 2fcaba9). A split of the path bench at tt by block, with each block on its own supply (a scratch copy of the `signoff sim` path deck of commit 2fcaba9, run with ngspice), gave, over two periods of 1010 at 1 Gb/s:

| block | four-stage buffer (mW) | three-stage buffer (mW) |
|---|---|---|
| pap_buf | 0.422 | 0.282 |
| pap_ls | | 1.004 |
| pap_drv | | 1.405, of which the last stage's PMOS 0.722, the mid stage 0.379, the hold 0.167 and B's inverter 0.136 |
| both supplies | 2.814 | 2.691 |

Lighter latches were run as well (doc/attempts/kick_2_lighter_latch.md): MN 28 um with MP 6.5/0.62 um and 37.5 fF kick capacitors took 2.520 mW, and MN 14 um with MP 2.85/0.62 um and a re-sized hold 2.303 mW, on the same bench.

## Why it falls short
The buffer's 0.13 mW leaves the row 0.215 mW over (3.215 mW at tt with the counter, the IP 2.816 mW, against 3.341 and 2.941 mW before, from the power deck alone on commit 40039a3). Most of the rest is the latch, whose 1.0 mW is the charging of its two nodes and the contention of each flip, and the driver, whose last stage and the gate it drives are fixed by the edge rows. The lighter latches that would close the row took the dcd row past 40 ps at ss_hot with 16 samples, because at ss_hot the pull-down barely outweighs its load and the loads' mismatch then sets the spread. The row needs a latch whose flip does not rest on that difference, which the kick alone did not give here.
