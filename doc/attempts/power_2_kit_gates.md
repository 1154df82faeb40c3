# Power attempt 2: the kit's clock gate cell and a latch capture

## What changed
From attempt 1, each gate became the kit's integrated clock gate (sg13g2_lgcp_1), BIT is held by a latch transparent while TCLK is high, and the sum's gates take it while TCLK is low, so the rising-edge retiming flip-flop went. VALID moved onto the carry clock of the upper count bits, because the window's last edge is always such a carry.

## Figures
The same scratch bench as attempt 1 gave 217 uW counting with the kit's gates and 198 uW with the latch capture as well. Routed by the stock flow (`make flow`) and run on transistors with the routed wire capacitance (`signoff sim signoff/papshift.toml gates --corner tt --samples 0`), the counter takes 440 uW while counting against 503 uW for the first cut routed the same way. The clock tree accounts for the difference between the scratch and routed figures: the flow builds a two-level tree under each of the five gated clocks and adds three delay buffers at the root to balance them, 23 buffers for 17 registers.

## Why it falls short
With the IP at 2.94 mW the power row reads about 3.4 mW. The counter's clock tree and its two full-rate registers cost more than the 59 uW that the IP leaves, whatever the gating.
