# DCD attempt 3: more gate area where ss_hot is sensitive

## What changed
From attempt 2, three variants aimed at the ss_hot spread, each run on the same 16 seeds at ss_hot:

| variant | sigma at ss_hot (ps) | three sigma (ps) |
|---|---|---|
| attempt 2 | 16.2 | -40.8 to 56.3 |
| MP at W/L 15 (7.75/0.52 um), a faster rising node | 15.3 | -45.4 to 46.4 |
| MN at 53/0.6 um, a third less length mismatch | 24.7 | -61.1 to 86.9 |
| hold's threshold NMOS at 4 um2 (6/0.67 um), reset stack recentred | 20.8 | -65.1 to 59.5 |

Scratch ngspice runs of a copy of bench/path.sp at the ss_hot models, schematic, mismatch sections, seeds 1 to 16.

## Why it falls short
A faster latch narrows the spread only a little and costs about 0.08 mW, which the power row cannot spare. Longer devices reduce their own mismatch but slow the stage, and the slower edge turns the rest of the mismatch into more time. The hold's larger threshold devices changed the balance between the two paths at sf_cold against fs_hot (nominal DCD spread 29 ps) and widened the ss_hot spread.
