# Comparator offset attempt 3: wider input pair, longer latch feed devices

## What changed
From attempt 2, the input pair grew by half (24/0.4 um, 12 fingers) for less threshold mismatch, and the NMOS devices that the first stage drives became 12/0.25 um, for more first-stage gain before the latch conducts and less of their own mismatch.

## Figures
- bench/cmp.sp at ss_hot (scratch `signoff sim` in a worktree of 27f5860 with this change to ip/pap_cmp.sp): the run failed, because the falling decisions were not found within half a TCLK period, so BIT was not ready when the counter samples it.
- bench/offset.sp at ff_hot, 16 samples, in the same worktree: the run was lost with the machine's restart before its figure was read, and it was not repeated.

## Why it falls short
The wider pair and the longer feed devices add capacitance that the 3 um tail must charge, and the longer feed devices give the latch less current, so at ss_hot the decision moved past half a period, where attempt 2 left 150 ps. A decision later than half a period breaks the test mode, which a lower offset cannot buy back. The offset row stays pending with attempt 2's best figure, 9.0 mV at ff_hot.
