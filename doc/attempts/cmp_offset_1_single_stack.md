# Comparator offset attempt 1: the single-stack StrongARM of the plan

## What changed
The plan's PMOS-input StrongARM: input pair, cross-coupled latch and tail in one stack between VDD and VSS, reset devices on the latch nodes, and a NOR SR latch behind it.

## Figures
- bench/offset.sp at tt, 16 samples (`signoff sim` of that cut): about 5 mV sigma, so about 15 mV at three sigma against 6 mV.
- bench/cmp.sp at every corner (`signoff sim`): 3 to 5 wrong decisions in 20 at plus and minus 1 mV.
- Decision 430 to 740 ps after TCLK at tt and up to 1.2 ns at ss_hot (scratch runs of bench/cmp.sp with probes on the latch).

The other corners' offsets were not run, because the cut already failed bench/cmp.sp.

## Why it falls short
The input pair's channel charge swung by tens of fC between reset and evaluation and did not settle behind the divider's 7 kOhm within the 1 ns reset phase, so about 1 mV of memory followed the last decision. Three devices in series at 1.2 V left the latch about 0.1 V of overdrive, so it regenerated slowly and its own mismatch counted in full (doc/failures.md, "Comparator missed plus and minus 1 mV and decided late").
