# Design failures

Each failure met while building papshift, with its cause and its fix, and the run where it was seen. A scratch run is a direct ngspice run of a copy of a bench at one corner's models. A `signoff sim` run is one bench at one corner on the netlist of that time. A CI run is `bash .ci/run` on a clean clone of the commit named.

## First-cut latch too slow to follow 1 Gb/s
- Seen: in the first cut (MN 16 um, MP 2 um, kick capacitors 30 fF, a four-stage lv buffer), a scratch copy of the path bench gave 1019 ps rising delay at tt, and at ss_hot OUT did not complete three edges.
- Cause: B rises only through MP2, and MP2 at 2 um charged about 80 fF of node capacitance (the MN2 drain, the reset devices, the driver's first stage and CB). The buffer also spent four lv stages before D.
- Fix: the buffer became a NAND2 with one inverter to D and a transmission gate to DB, MP grew to 6 um with MN at 48 um in narrow fingers to keep the flip at sf_cold, and the driver's first stage was skewed to a low switching point. The path is still slower than the 450 ps limit (965 ps at ss_hot in the CI run of ac0c47f), so the delay rows stay pending.

## Latch rise less fall moves across the corners
- Seen: on the first cut, `signoff sim` of the path bench at each corner gave path.dcd_ps of -4 ps at tt, +70 ps at sf_cold, +130 ps at ss_hot, -67 ps at fs_hot and -43 ps at ff_hot.
- Cause: the latch's rising edge is set by MP2 and its falling edge by MN2 less MP2, and the two move apart with the process skew and with VDD against VDDH, as the review of the plan foresaw.
- Fix: the second cut narrowed it to -51 ps (fs_hot) to +37 ps (sf_cold) nominal in `signoff sim` of the path bench, by a stronger latch and a first driver stage whose threshold moves against the latch with the process skew. With mismatch it still misses, and the dcd row stays pending.

## Power bench stopped with "timestep too small"
- Seen: `signoff sim` of the power bench at tt aborted at 28.9 ns on the node of the bench drivers' ideal supply.
- Cause: the sg13_lv bench drivers hung directly on an ideal source.
- Fix: every bench feeds its drivers through 0.5 Ohm, as it feeds the IP's own supplies.

## Whole-circuit bench ran twice and lost its counter
- Seen: `signoff sim` of the whole bench at tt reported in its second transient "This VVP simulation has already run and can not be reused".
- Cause: in batch mode ngspice runs the deck's analysis again after a control block that holds its own `run`.
- Fix: the control block runs once, writes the record and quits.

## Bit slicer sampled on OUT's edges
- Seen: a fixed sampling point 250 ps after mid-bit fell on OUT's edges for the first cut, whose latency the whole bench measured as 753 ps at tt (`signoff sim`).
- Cause: the sampling point was tied to the delay limit and not to the eye.
- Fix: bench/post/bits.py samples each bit at the centre of OUT's own bit, from the median delay of OUT's crossings. The delay is judged by its own rows.

## DDJ missed the first edge of a zero-delay record
- Cause: the crossing search and the check that OUT starts low both began at t0.
- Fix: both begin half a bit before t0.

## Counter bench: unknown check failed on known values
- Cause: Icarus returned 1 from `$isunknown` on a concatenation of CODE and VALID.
- Fix: each output is checked on its own.

## Counter bench: known answers off by one
- Cause: the bench changed BIT's pattern on the rising edge that opens the window, racing the driver.
- Fix: the pattern changes on a falling edge, three cycles before the window opens.

## Co-simulated flip-flops stayed unknown
- Cause: ngspice sets every Verilog input low at time zero without an event, so the asynchronous reset never acted. ngspice showed the unknown outputs as 0.
- Fix: the co-simulation top holds the reset input high for the first picosecond, so the reset sees an edge.

## VREF with only its cmim gave a large offset
- Cause: SNS sat behind the divider's 7 kOhm and VREF behind 1 kOhm, so the kickback left about 50 mV of offset (scratch runs of bench/cmp.sp at tt).
- Fix: VREF passes an internal 6 kOhm rppd onto the cmim, so both inputs see the same source.

## NOR latch loaded the comparator outputs by its held state
- Cause: the SR latch's gates hung directly on ON and OP, so the held state gave the next decision 5 mV or more of hysteresis (scratch runs of bench/cmp.sp at tt).
- Fix: ON and OP drive equal inverters before the latch.

## Divider ratio 0.3 % low
- Seen: a ratio of 0.12464 at tt in `signoff sim` of bench/div.sp.
- Cause: the rppd body effect on the seven R1 segments.
- Fix: R2 is 0.3 % long, which gives 0.12499 at tt in the same bench.

## Comparator missed plus and minus 1 mV and decided late
- Seen: the first single-stack StrongARM made 3 to 5 wrong decisions in 20 at every corner in `signoff sim` of bench/cmp.sp, decided 430 to 740 ps after TCLK at tt and up to 1.2 ns at ss_hot in scratch runs with probes on its latch, and spread about 5 mV sigma in 16 samples of `signoff sim` of bench/offset.sp at tt.
- Cause: the input pair's channel charge swung by tens of fC between reset and evaluation, and behind the 7 kOhm sources it did not settle in the 1 ns reset phase, so about 1 mV of memory followed the last decision. Three devices in series at 1.2 V left the latch about 0.1 V of overdrive.
- Fix: a double-tail arrangement. The PMOS input stage drives NMOS devices in series with the latch's NMOS pair, and a NAND3 of TCLK and both latch outputs cuts the input stage's tail once the latch decides, so the pair never reaches full inversion. It makes no wrong decision at any corner and decides in 391 to 864 ps (CI run of ac0c47f).

## Double-tail latch regenerated its own mismatch
- Seen: over 12 mV of offset in 15 of 16 samples with a clocked latch tail (scratch runs with the kit's mismatch sections at tt).
- Cause: the latch started regenerating before the first stage had built any gain.
- Fix: the latch has no clocked tail and draws its current only through the devices that the first stage drives.

## First double-tail cut alternated its decisions at ss_hot
- Seen: 6 wrong decisions in 20 at ss_hot (scratch run of bench/cmp.sp).
- Cause: 0.5 um drain resets also had to drain the tail through the pair, and the precharge fought the drains, so nothing settled within the reset phase.
- Fix: 1.5 um drain resets and 1 um precharge devices.

## A wider first-stage tail gave 12 errors at ss_hot
- Seen: a 5 um tail in a scratch run of bench/cmp.sp at ss_hot.
- Cause: the first stage's drains saturated before the latch decided.
- Fix: the tail stays at 3 um.

## Decision-time measure took the next toggle
- Seen: decide_ps read 2.75 ns when a decision was missing (`signoff sim` of bench/cmp.sp at tt on the first comparator).
- Cause: the measure searched past the decision's own clock cycle.
- Fix: each toggle is searched only between its own TCLK rising edge and half a period later, so a missing toggle fails the run.

## Power-up race lost at sf_cold with mismatch
- Seen: in the CI run of f0390b2, the own row powerup_mismatch read up to 0.99 V on OUT in 4 of 8 samples at sf_cold on the 1 us ramp, while the nominal run stayed below 0.05 V.
- Cause: X followed VDDH only through the weak long-channel PMOS, which barely conducts below about 1 V at -20 C, so X lagged at half of VDDH. XB sat between two devices that were both off and rose with VDDH, so MRA never forced A high. MP2, fast at sf, then pulled B up until X caught up near VDDH = 1 V.
- Fix: XCX grew from 10 fF to 60 fF, so X follows the ramp capacitively, and a 20 fF cmim holds XB at ground, so MRA forces A high from the start of the ramp. The EN stack grew to 3 um so X still releases within a few ns at ss_hot. All 8 samples now stay below 10 mV (CI run of ac0c47f).

## Divider out of compensation after the comparator change
- Seen: div.flat_pct reached 3.7 % at sf_cold and fs_hot in the CI run of f0390b2, against 3 %.
- Cause: the double-tail comparator's input pair loads SNS differently from the first comparator, so R1 C1 no longer equalled R2 C2 at tt, and the cmim corners added to the error.
- Fix: C2 trimmed from 9 um to 8.8 um square, which gives 0.03 % at tt and at most 1.8 % at the corners (CI run of ac0c47f).

## Comparator lost plus and minus 1 mV after the divider trim
- Seen: in the CI run of 9cdd12b, bench/cmp.sp missed a decision at four of five corners once C2 was trimmed by 5 fF.
- Cause: the comparator resolves 1 mV only while the VRI network matches the SNS network, so that the kickback settles alike on both inputs. A 4 % difference in capacitance was enough to leave a differential residue of about 1 mV.
- Fix: the VRI cmim was reduced by the same 5 fF (9.72 um square). The comparator's dependence on this match stays a risk for layout, where the two networks must be drawn alike.

## Split pre-drivers overlapped the last stage
- Seen: with the last stage's PMOS gate started by A and its NMOS gate by B, the edges at ss_hot were 257 and 444 ps and the path power at tt 4.8 mW (scratch path deck).
- Cause: both latch nodes are low during either transition, so a static pre-driver turns the opposite device off only when the slow rising node arrives.
- Fix: rejected; the driver keeps two inverting stages from B.

## Four-stage driver was slower
- Seen: 1251 ps rising delay at ss_hot with a taper near 2.3 (scratch path deck).
- Cause: each hv stage costs more than the taper saves.
- Fix: rejected; two stages stay.

## Large kick capacitors gave no net gain
- Seen: 96 fF kick capacitors left the ss_hot delay at 1002 ps (scratch path deck).
- Cause: each capacitor speeds the falling node but loads the rising one and the D driver.
- Fix: 24 fF, about a kick ratio of 0.15.

## D fell after DB rose at sf_cold
- Seen: skew_fall of -34 ps at sf_cold in `signoff sim` of the path bench on the first cut.
- Cause: DB rose through the transmission gate on the NAND's fast PMOS while D fell on the inverter's slow NMOS.
- Fix: the D driver grew to 24 um, which gives -6 ps at sf_cold (CI run of ac0c47f). The other skewed corners still miss 5 ps.

## Held driver's first sizing: set path one stage longer
- Seen: with the hold (a C-element on A and B's complement) between the latch and a mid and last stage, nominal DCD ran from -52 ps (ff_hot) to -143 ps (ss_hot) in scratch runs of a copy of the path bench.
- Cause: OUT is set through B's inverter, the hold's PMOS stack, the mid stage and the last stage, but reset through the hold's NMOS stack, the mid stage and the last stage. A single-ended output taken from two mirror events always has one stage more on one side.
- Fix: the reset stack was weakened and the set stack's A-side PMOS widened until the two paths met, then the temperature fault below was mended.

## Transmission gate first in the D path
- Seen: D rising to DB falling skew ran from +11 ps (ff_hot) to +45 ps (sf_cold) in scratch path runs.
- Cause: with the gate first, D rising passes a PMOS-type edge through the gate, so its path counted two PMOS edges and one NMOS edge while DB falling counted two NMOS edges and one PMOS edge, and the skewed corners pulled them apart.
- Fix: the gate moved after the NAND2, and a second always-on gate of the same size went in front of DB's final inverter, so both final inverters see a gate of the same size and each edge passes two NMOS-type and two PMOS-type stages.

## D's rising edge slower than DB's
- Seen: D's 20-80 % rise was 20 to 50 ps slower than DB's at every corner (scratch path runs), which made the latch's B rising 20 to 70 ps later than A rising.
- Cause: D's final inverter was driven through the NAND's NMOS stack and the gate, DB's straight from the NOR's single NMOS.
- Fix: the equal gate in the DB path (above) and a NAND NMOS stack twice the NOR's NMOS. The edges now agree within 2 ps.

## Two-thirds latch lost its swing at ss_hot
- Seen: with MN at 32 um and MP at W/L 10 (6.3/0.63 um), OUT stopped toggling at ss_hot (scratch path run). A peaked near 1.2 V and B near 1.7 V of 2.25 V within a bit.
- Cause: the rising latch node charges through MP alone, and at ss_hot the weaker MP could not reach the hold's threshold within 1 ns.
- Fix: MP keeps W/L 15 (7.75/0.516 um, 4 um2 of gate) and MN 40 um, which still flips at sf_cold.

## Hold's reset slowed when hot at low VDDH
- Seen: the driver's share of DCD was +1 ps at tt but +41 ps at ss_hot; at 25 C the ss corner gave -9 ps and at ss_hot with 2.75 V +5 ps (scratch path runs at extra diagnostic corners).
- Cause: the reset pulls the hold's node down through a 2 um NMOS in the stack against a keeper, and that contention weakened most at 85 C and 2.25 V.
- Fix: a stronger reset stack and a keeper of twice the length, with the set made faster by widening the PMOS stack's A-side device instead of slowing the reset. Nominal DCD then ran from -5 to +10 ps over the five corners.

## Second form of the hold: both latch nodes through inverters
- Seen: with equal inverters on A and B and a follower re-inverting A's, the reset path was 77 to 132 ps slower than the set and the driver drew 0.35 mW more at tt (scratch path runs).
- Cause: the follower adds a full stage to the reset path, and the hold's stacks needed the follower sized like themselves.
- Fix: rejected; the hold takes A directly and B through one inverter.

## Held driver and symmetric buffer over the power limit
- Seen: 3.14 mW at tt in a scratch run of the power bench (one K = 64 window, test mode on), against the specification's 3 mW.
- Cause: the hold, the mid stage and the second buffer path, on top of a latch whose loads carry 4 um2 of gate each. Supply-split scratch runs at tt gave 1.05 mW in the latch loads, of which about a third is MP against MN during each flip.
- Fix: MP at W/L 10.5 (6.5/0.62 um, still 4 um2), MN 40 um, kick capacitors 16 fF, smaller reset devices, hold and buffer final stages. 2.91 mW at tt (`signoff sim` of bench/power.sp, schematic). The own budget row power_ip (2.4 mW) still misses.

## Larger devices widened the DCD spread at ss_hot
- Seen: 16 samples at ss_hot gave sigma 24.7 ps with MN at 53/0.6 um and 20.8 ps with the hold's threshold NMOS at 6/0.67 um, against 16.2 ps before (scratch path runs, seeds 1 to 16).
- Cause: the longer devices reduce their own mismatch but slow their stage, and the slower edges turn the rest of the mismatch into more time. The kit's 2 to 3 nm of gate-length mismatch does not shrink with area.
- Fix: none; the dcd row stays pending at ss_hot with its attempts in doc/attempts.

## Wide lines beside each other escaped the spacing measure
- Seen: in a scratch KLayout run, two 0.5 um Metal2 lines 0.23 um apart gave no pair in tools/layout_rules.py's first form.
- Cause: with shielding on, the wide neighbour's own edge shielded the pair.
- Fix: the spacing check runs with shielding off, and a test holds this case.

## The kit's LU.b passes an area partly beyond 20 um
- Seen: reading the kit's DRC deck, LU.b flags only N+ areas that no grown tie touches.
- Cause: the deck checks touching, not every part of the area.
- Fix: tools/layout_rules.py flags every part beyond 20 um, as the specification words the rule.

## Garbled GDS warnings on standard output
- Seen: KLayout's reader printed warnings on stdout for a garbled file, where signoff reads figures.
- Fix: the reader runs with warn_level 0, and the script fails with its own message.

## pap_ls layout: a TopVia1 island shorted CXB
- Seen: `signoff run --only lvs` found three cap_cmim where the schematic has four, with DRC clean.
- Cause: a TopVia1 island touching the Metal5 bottom plate merged with it.
- Fix: a 0.3 um gap.

## pap_ls layout: D and DB trunks short of the gates
- Seen: LVS reported a missing MN gate on D and on DB after the kick capacitors moved.
- Cause: the trunks' height followed the capacitor tab and no longer reached the channel tracks.
- Fix: the trunks reach both.

## pap_ls layout: off-grid vias and labels
- Seen: M2.b, V1.a, Pin.f and off-grid errors in DRC after a size change.
- Fix: via and label centres snapped to 5 nm, and one Metal2 spine takes all the X pads.

## pap_ls layout: guard ring over MRP
- Seen: LVS found VDDH shorted to VSS in a size-change trial.
- Cause: the ring's width followed the pull-down row alone.
- Fix: the ring follows the widest row.

## pap_ls layout: n-well too close to its ties
- Seen: 12 NW.e1 errors in the first DRC run.
- Cause: the well followed the ntap1 PCell's 0.24 um.
- Fix: 0.62 um inside ThickGateOx.

## pap_ls layout: CXB's tab near CX
- Seen: TM1.b and MIM.e errors between CXB's tab and CX.
- Fix: more space; the capacitors later moved over the devices.

## Comparator decided late at ss and -20 C
- Seen: in the crossing sweeps on commits 27f5860 and a72b0c7 (`signoff sim bench/crossings.toml cmp --corner ss_cold --samples 0`), the falling decisions were not found within half a TCLK period, and the rising decisions came 869 to 874 ps after TCLK rose. In the first sweep the bits were right when taken at three quarters of the period.
- Cause: at VDD 1.08 V and -20 C the PMOS input stage and the latch's series NMOS devices both lose current, and the decision moves past the falling TCLK edge at which the counter takes BIT.
- Fix: none yet. A wider pair with longer feed devices was slower still at ss_hot (doc/attempts/cmp_offset_3_wider_pair.md); the case is listed in signoff/pending under crossings.

## Test mode lost OUT at 40 % duty at ss_hot
- Seen: in the CI run of 3eb6c89, the testmode bench at ss_hot with duty 0.4 found no OUT edge, so code_error gave no value; every other corner and duty passed. A scratch rerun of that run's deck with probes showed B above vddh/2 for only about 300 ps of each 800 ps input pulse, and the hold's node Y reaching 1.33 V before A rose and reset it. Duty 0.42 passed and 0.40 failed in the same deck.
- Cause: with MP1 and MP2 at W/L 10.5 the latch's rise took 471 ps at ss_hot (path.part_latch_ps, same run), so the pulse on B was too short for the hold's set stack to pass the mid stage's threshold.
- Fix: MP1 and MP2 at 8.1/0.62 um (W/L 13) and the mid stage at 5.6/9.6 um in place of 7/12 um, so that Y carries less. Scratch ngspice reruns of the CI decks of 9bcb0b2, with these sizes scaled into their extracted netlists, put the threshold near 0.387 duty (774 ps) at ss_hot, against about 0.41 before, and `signoff sim signoff/papshift.toml testmode --corner ss_hot --samples 0 --at duty=0.4` with the redrawn blocks gave code_error 0.001 LSB and an OUT high time of 656 ps. The margin is about 26 ps of pulse width at ss_hot.

## Latch loads at W/L 15 took the power over 3 mW
- Seen: with MP1 and MP2 at 9.3/0.62 um, the CI run of 9bcb0b2 gave 3.047 mW at tt in the power row, against 2.871 mW with 6.5/0.62 um (CI run of 3eb6c89), while the 40 % duty case passed at ss_hot.
- Cause: the latch's contention current follows MP's W/L; a split of that run's power deck gave pap_ls 1.11 mW and pap_drv 1.38 mW at VDDH.
- Fix: W/L 13 with a lighter mid stage (above): 2.956 mW in a scratch rerun of that power deck. Smaller kick capacitors (10 fF) saved 0.007 mW and stronger hold stacks on BB slowed the set, so neither was kept.

## Model bench: blocks simulated alone gave 112 to 175 ps of DCD
- Seen: scratch runs at tt, ss_hot and fs_hot composed the model from a buffer with D and DB open, a latch driven by bench drivers with A and B open, and a driver fed by two hv inverters that switched A and B together into 150 fF. The model's DCD read 112.3, 175.4 and 158.3 ps against -2.4, 7.8 and 3.6 ps from the path bench.
- Cause: with A and B switching together the hold's reset waits for BB, which put the driver's reset at 496 ps against 419 ps at tt. The buffer was 24 ps faster without its latch and the latch's pull-down 60 ps slower behind bench drivers.
- Fix: each block deck takes the real previous block, or inverters of the buffer's output size on D and DB, as its source and the real next block as its load (doc/design_notes.rst, Python model). The model's DCD then came within 0.7 ps of the path's at every corner.

## Model bench: the aperture read on SNS moved with the kickback
- Seen: in scratch runs of bench/model/run.py, the first aperture sweeps timed each edge by SNS's own crossing. The fall less rise aperture read 29.5 ps at tt, two falling SNS crossings came 62 ps apart for a 45 ps step near the aperture at sf_cold, and at fs_hot SNS crossed the threshold twice in one cycle, which stopped the run. The fine sweeps at sf_cold and ss_hot then missed the boundary, because their edges were placed from those crossings.
- Cause: an SNS edge that arrives during a decision takes the comparator's kickback, so SNS's crossing is not the input that the comparator was given.
- Fix: the edge's time is OUT's crossing plus the divider's delay from the divider deck, where the comparator is held in reset, and the offset over SNS's slope. The fine sweep spans 30 ps either side of the coarse result. The fall less rise aperture then read 9.2 ps at tt.

## Model bench: the whole driver had no switching point at DC
- Seen: a scratch noise deck bisected B with A low to put OUT at vddh/2, and OUT stayed high down to B at 0.30 V, where the B inverter is far from switching.
- Cause: with A low and BB high, only the keeper holds Y, so the hold is bistable and the operating point keeps whichever state it finds.
- Fix: each stage's input is held from a source while its output sits at vddh/2. With M at vddh/2 the reset stack still found none (Y stayed at 0.07 V), because the keeper alone pulled Y low, so M is held high for the set stack and low for the reset stack, where it sits until Y has crossed.

## Model bench: ngspice tools that did not work
- `.meas ... deriv` is not supported in ngspice 45 and voided the driver deck, so the slews are taken over 45 to 55 percent of each swing.
- A vector made with `let` inside a `repeat` loop is lost at the next `op`, which starts a new plot, so the bisection keeps its bounds in `set` variables through `$&`.
- 1 ps steps in the block decks took five times as long and moved the composed delays by less than 0.1 ps against 5 ps steps (scratch runs at tt and ss_hot), so the block decks step at 5 ps; the path deck keeps bench/path.sp's 1 ps.


## The counter on transistors took the power row past 3 mW
- Seen: the routed first cut of the counter on transistors (`signoff sim signoff/papshift.toml gates --corner tt --samples 0` on commit 61e38ed) drew 503 uW while counting, against the 59 uW that the IP's 2.941 mW leaves under 3 mW.
- Cause: 18 flip-flops took every TCLK edge while counting, at about 15 uW each with the clock tree, and the flow builds a small tree under every gated clock.
- Fix, in part: counts split at their two low bits and clocked through the kit's clock gates, the sum clocked only on a one, and the retiming flip-flop folded into the sum's gate (doc/attempts/power_*.md). The routed counter then draws 440 uW (same bench on commit 82edd30). The power row still misses and stays pending with its three attempts.

## The counter's leakage took the idle row past 1 uA
- Seen: with the routed counter in the idle bench, `signoff sim signoff/papshift.toml idle --corner ff_hot --samples 0` on commit b5b077e read 1.167 uA, of which the counter took 0.886 uA.
- Cause: about 90 routed cells of the kit's lv library at the fast corner and 85 C, where the plan had budgeted 0.3 uA for the counter.
- Fix: pap_sw, an lv header at L = 0.3 um opened only by EN, so the counter is unpowered in the idle state. The same bench on commit 39f5ce3 read 0.328 uA, of which 0.052 uA flows through the switch.

## Falling-edge flip-flop for BIT missed setup after the clock tree
- Seen: with BIT taken by a falling-edge flip-flop straight into the sum's clock gates, the flow's slow-corner timing (`bash flow/run.sh` in a scratch copy) gave -106 ps of setup slack from that flip-flop to a clock gate's enable.
- Cause: the flow balanced the flip-flop's clock against the registers behind the clock gates with three delay buffers, so the flip-flop launched 0.47 ns later than the gates took their enable, on a half-cycle path.
- Fix: BIT is held by a latch transparent while TCLK is high. Its D arrives while it is open, so the half cycle is borrowed and no delay buffer is in the way: the latch borrows 0.38 ns of its 0.96 ns at the slow corner, and the next setup path has 0.59 ns of slack.

## Whole bench paired OUT's edges with the wrong source edges
- Seen: in the review of the drawn core, the path's latency exceeded one bit at tt, sf_cold, ss_hot and fs_hot (1086 to 1697 ps), and 32 of 66 crossings paired with the edge after their own. On CI's own ss_hot waveform the short group's latency gave 66 errors of 135, and a record with no crossing read a latency of zero.
- Cause: bench/post/bits.py paired each crossing with the latest source edge before it, which is right only for a path faster than one bit.
- Fix: the n-th crossing after the idle lead-in pairs with the n-th source edge, and a record with no crossing fails (tests/test_bits.py has a latency of 1.7 and 2.4 bits, a pattern of mostly one-bit runs and a flat record).

## A hold on the last stage's gate lost the test mode's 40 % pulse
- Seen: with YB, the hold node, driving the last stage directly, an 800 ps pulse never set OUT at ss_hot (`signoff sim signoff/papshift.toml pulse --corner ss_hot --at width=800p --samples 0 --schematic` on commit 4072670 with that driver), where the landed hold lost 116 ps of it.
- Cause: YB carries the last stage's 96 fF of gate, and at ss_hot B rose only to 1.7 V for 320 ps, so the set stack stalled YB at 1.1 to 1.2 V.
- Fix: none kept. The driver keeps its light hold node and the mid stage (doc/attempts/delay_4_three_stage_buffer.md).

## A kick in its own direction widened DCD at ss_hot
- Seen: every latch whose kick was positive at all five corners missed the dcd row at ss_hot with 16 samples on the schematic, for example -32.0 to 63.2 ps with MN 36 um, MP 7.3/0.62 um and 50 fF capacitors (doc/attempts/kick_*.md).
- Cause: the capacitors must outweigh the pull-downs' channel charge at 1.32 V, and the heavier node leaves the flip at ss_hot to the loads' current, whose mismatch moved DCD by about 10 ps for each percent of MP's current.
- Fix: none kept. The latch keeps its 16 fF capacitors and the kick rows stay pending with three attempts.

## Centring on the schematic left DCD at ss_hot off centre once extracted
- Seen: with the three-stage buffer, the dcd row at ss_hot read -17.6 to 43.5 ps on the extracted pap_ls and pap_drv (`signoff sim signoff/papshift.toml path --corner ss_hot --samples 16` on commit 6923136), where the schematic had put ss_hot 9 ps lower.
- Cause: the buffer was centred on the schematic, and the extracted hold and latch nodes slow the set more than the reset at ss_hot.
- Fix: XHN2 from 3.0 to 3.2 um, which moves DCD by about -9 ps at ss_hot and -4 to -7 ps at the other corners (schematic runs of the path bench).

## Planted buffer fault stopped the path instead of moving a figure
- Seen: in the CI run of commit 9709f52 the fault buf_db_pmos_digit (DB's last PMOS at 2 um for 12 um) left the model bench without a value at ss_hot, where OUT no longer toggled, so signoff did not count the fault as caught, although dcd_model read 99 to 191 ps at the other four corners.
- Cause: the three-stage buffer's final PMOS is 12 um, and losing its leading digit leaves a sixth of it, against 4.5 of 14.5 um before.
- Fix: the planted slip is now a dropped decimal point in the weak pair on DT (tests/faults/buf_pair_decimal.patch), which reads 44.8 ps at sf_cold and 102.4 ps at ss_hot with a value at every corner (`signoff sim signoff/papshift.toml model` on a patched copy of commit 9709f52).

## Power bench passed its time-out in CI
- Seen: in the CI run of commit 9709f52 the power deck had not finished after 20 minutes, so the power rows had no figure (the whole run took 3184 s, against 1437 s for the run of commit 0822bd4).
- Cause: the deck, with the routed counter on transistors, took 11 minutes in the CI run of commit 0822bd4, and this whole run went about twice as slowly; why was not found.
- Fix: the bench's time-out is 45 minutes. The figure comes from the deck run alone (README.md).

## DCD missed at ss with VDDH at 2.75 V
- Seen: at ss with VDD 1.08 V, VDDH 2.75 V and the wcs passives, the dcd row's 16 seeds read -52.6 to 30.8 ps (mean -/+ 3 sigma) at 85 C and -41.5 to 11.2 ps at -20 C (`signoff sim signoff/papshift.toml path --corner ss_hot --samples 16` on commit 764da5c, row dcd_ss_vddh_max). The locked corners pair ss only with VDDH at 2.25 V, and the crossing sweep had run this supply pair only at -20 C with nominal devices.
- Cause: the pull-downs' gates swing only to 1.08 V, and at VDDH 2.75 V they fight stronger loads, so the pull-down phase of each flip stretched from about 200 to 280 ps and followed the threshold mismatch of MN1 against MN2. A one-sigma sweep of every device group on the extracted path at 85 C (scratch decks) put 8.8 ps of the 12.6 ps sigma there. The hold's reset also gains more from VDDH than its set, which took the nominal DCD from 5.1 to -9.6 ps.
- Fix: MN1 and MN2 from 40 to 52 um, so the pull-down wins by a larger ratio, MP1 and MP2 in four gates instead of two, and XHN2 from 3.2 to 3.4 um to re-centre ss_hot. The CI run of 777dea8 reads -36.7 to 25.7 ps at 85 C and -37.1 to 10.0 ps at -20 C, and -26.6 to 37.9 ps at ss_hot. Sixteen other seeds (`--seed 2`) gave -37.2 to 20.8, -36.2 to 5.9 and -28.6 to 32.4 ps. The margin to 40 ps is 2 to 4 ps on both draws, and a one-sigma sweep at ss_hot gives 8.3 ps of sigma, root-sum-square of 5.2 ps from pap_buf, 5.2 ps from pap_ls and 3.7 ps from pap_drv. The change costs 0.11 mW at tt (power_ip 2.816 mW on commit 40039a3, 2.927 mW in the CI run of 777dea8).
- First form: 52 um with MP in two gates and XHN2 at 3.3 um read -20.2 to 10.1 ps at the crossings and up to 25.0 ps at ss_hot on the CI seeds, but -32.1 to 23.8 ps and 37.4 ps on `--seed 2` (`signoff sim` of the path bench on commit 2771bf5). Its one-sigma sweep at ss_hot gave 8.9 ps against 8.3 ps with the loads in four gates, so the loads were split as well.
