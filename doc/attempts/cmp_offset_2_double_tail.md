# Comparator offset attempt 2: double tail, latch current through the first stage

## What changed
From attempt 1, a double-tail arrangement (ip/pap_cmp.sp as committed). The PMOS input pair (16/0.4 um, 8 fingers) resets its drains low while TCLK is low; its drains drive NMOS devices (8/0.15 um) in series with the latch's NMOS pair, so the latch carries no current until the first stage has gain. A NAND3 of TCLK and both latch outputs switches the first stage's tail off once the latch decides.

## Figures
CI run of ac0c47f, bench/offset.sp (16 fixed-seed samples, mean plus three sigma) and bench/cmp.sp:

| corner | offset (mV) | errors in 20 | decide (ps) |
|---|---|---|---|
| tt | 6.0 | 0 | 551 |
| sf_cold | 5.4 | 0 | 705 |
| ss_hot | 5.8 | 0 | 864 |
| fs_hot | 8.3 | 0 | 463 |
| ff_hot | 9.0 | 0 | 391 |

## Why it falls short
The offset misses 6 mV at tt, fs_hot and ff_hot. At the fast corners the first stage builds less gain before the latch's NMOS pair starts to conduct, so the latch's own mismatch, divided by a smaller gain, adds about as much as the input pair. This is the present design.
