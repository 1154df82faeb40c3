# Power attempt 1: the counter's counts behind latch clock gates

## What changed
The first cut of the counter clocked 18 flip-flops at TCLK while counting: the falling-edge capture of BIT, its rising-edge retiming, two synchroniser stages, a 6-bit sample count, VALID and a 7-bit sum, with one latch-and-AND gate that stopped the count and the sum after VALID. This attempt split each count into two low bits and the rest, clocked the upper part only on a carry, clocked the sum only on a one, and gated the synchroniser once it had released.

## Figures
Scratch runs at tt: the RTL mapped by Yosys and ABC onto the kit's typical Liberty (no clock tree, no wire loads), turned into SPICE with the kit's cell subcircuits, in a standalone ngspice bench with TCLK at 2.03125 ns through the bench driver and BIT three cycles high and three low.

| counter | counting (uW) | after VALID (uW) |
|---|---|---|
| first cut | 310 | 88 |
| latch-and-AND gates on split counts | 237 | 81 |

With the IP's 2.941 mW (CI run of commit 8b5a4e8) the total would have been about 3.18 mW against 3 mW.

## Why it falls short
Five gates were clocked on every edge, and each latch-and-AND pair cost about as much as a flip-flop, so the saving was 73 uW where the row needed about 300 uW. A design review of the change (doc/design_review.rst, counter clock gating) showed that the plan's power argument did not close.
