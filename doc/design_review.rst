Design review
=============

The plan was reviewed before design work by reading and hand calculation.
The table keeps each fault with its failing case, its severity, the fix now
in the design, and the row, bench or run that covers it. Where the cover is
not built yet, the table says so, and signoff/pending lists it. Rows named
below are in signoff/papshift.toml and its included limits. The failing
cases keep the reviewers' hand figures for the plan. Every other figure is
from the CI run of commit ac0c47f (schematic), except where a cell names
another run.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss_hot a NAND2 and inverter, an hv FO4 near 300 ps and a latch at
       0.26 V of overdrive add up to 550 to 800 ps against 450 ps.
     - high
     - Fanout moved into lv stages; FO4 measured first and the split
       rebuilt in doc/design_notes.rst. The split pre-drivers were tried as a
       second cut.
     - bench/fo4.sp (``make fo4``); rows delay_rise and delay_fall at every
       corner. Both miss (469 to 975 ps nominal on the second cut) and are
       pending. The kick ratio came out near 0.15 and not 0.5, because larger
       kick capacitors load the rising node as much as they help (scratch
       path deck, doc/design_notes.rst).
   * - R2
     - With VDD absent a weak reset NMOS races MP2 in subthreshold, and
       mismatch decides whether B latches high.
     - high
     - X's complement drives an hv PMOS that forces A high while the NMOS
       forces B low. Both nodes carry the same reset and dummy devices. X
       follows a ramp through a 60 fF cmim and XB is held low by a 20 fF
       cmim, because the own row below failed at sf_cold without them (CI
       run of f0390b2, doc/failures.md).
     - Row powerup_hold at every corner and ramp; own row powerup_mismatch
       with 8 samples at sf_cold and fs_hot on the 1 us ramp. The case with
       MP2's threshold moved 3 sigma (6.75 mV), 50 mV and 150 mV in B's
       favour is the recorded run ``make powerup-mp2`` (W3 below).
   * - R3
     - VDD 1.08 V with VDDH 2.75 V at -20 C leaves MN 0.26 V of overdrive
       against the strongest MP, so a 2:1 margin falls to 1:1.
     - high
     - Corner sf_cold is in CI; the latch ratio was sized there (on the
       second cut MN 48 um against MP 6 um gave 1.5 times at mid-rail in a
       scratch operating-point run; the present MN 40 um against MP
       8.1/0.62 um keeps the flip at sf_cold in every row).
     - Every row runs at sf_cold.
   * - R4
     - The latch's rise less fall follows MP2 against MN2 less MP2 and moves
       by 70 ps or more across the corners.
     - high
     - The kick carries part of the flip, and mismatch has 16 ps of the DCD
       budget. The split pre-drivers did not help (doc/design_notes.rst).
     - Row dcd at five corners with 16 samples. The plan's form missed
       (-70.5 ps at fs_hot and +59.4 ps at sf_cold at three sigma); the
       held driver of V1 meets it at every corner (CI run of a72b0c7).
   * - R5
     - Kickback moves VREF (25 fF behind 1 kOhm) far more than SNS (160 fF),
       a 10 to 20 mV offset on both edges.
     - medium-high
     - VREF passes an internal 6 kOhm rppd onto a cmim of about C1 + C2 at
       the comparator, so both inputs see the divider's impedance.
     - Row code_error at every corner with duty 0.5 and 0.4; own row
       cmp_errors (SNS at VREF plus and minus 1 mV behind the real
       impedances). The first single-stack comparator missed it; the
       double-tail comparator that replaced it makes no error at any
       corner, and own row cmp_decide holds its decision before TCLK
       falls.
   * - R6
     - An offset moves both crossings, so it costs 2 Vos / slope and not
       Vos / slope.
     - medium
     - The budget counts both edges and the pair is sized for 6 mV at three
       sigma.
     - Own row cmp_offset with 16 samples at every corner. It misses (6.0 mV
       at three sigma at tt, 8.3 mV at fs_hot, 9.0 mV at ff_hot) and is
       pending with three records (doc/attempts/cmp_offset_*.md).
   * - R7
     - D needs one inversion more than DB, and one lv stage of skew gives
       about -50 ps of DCD.
     - medium
     - First an always-on transmission gate in the DB path; now paths of
       equal composition (V8), with a weak cross-coupled pair between D
       and DB.
     - Own rows skew_rise and skew_fall at every corner (5 ps). The hot
       corners miss, and both are pending with three records
       (doc/attempts/skew_*.md).
   * - R8
     - A late decision and a clock-tree delay let the counter take the old
       bit on one sample and the new one on the next.
     - medium
     - BIT is captured on TCLK's falling edge and retimed to its rising
       edge, now by a latch and the sum's clock gate (G1 to G5 below).
     - Counter bench (row counter_bench) moves BIT's change across the
       cycle; the flow's setup and hold rows at the slow and fast corners
       carry BIT's input delays of 0.864 ns and 0 (in the CI run of 0822bd4 setup 0 ns, where the BIT latch borrows, and hold 0.275 and 0.116 ns).
   * - R9
     - VALID was a 2 ns pulse and CODE reloaded every window, so an
       asynchronous read near a code edge could return any word.
     - medium
     - CODE is held after the first window and VALID stays high until
       TRST_N falls.
     - Counter bench checks CODE for three more windows while BIT moves.
       Own row code_hold reads CODE on transistors just after VALID and
       three windows later (bench/testmode_hold.sp, tt).
   * - R10
     - A TCLK period of an odd number of ns reads K/2 for a 50 % input
       whatever its DCD.
     - medium
     - The tester accepts a die only when the 50 % and 40 % codes are both
       right; the datasheet lists the aliases.
     - The model bench prints the codes at 1 ns and 3 ns with 60 ps of DCD
       either way (32 at the bench's phase, 0 to 64 over the phase), and
       ``make alias-run`` runs the test mode at 3 ns on transistors beside
       the model (doc/design_notes.rst, Python model). The datasheet is
       pending.
   * - R11
     - The counter's flip-flops and the latch nodes were undercounted, and
       the first power table came to 3.2 mW.
     - medium
     - Per-node budget with the counter from its Liberty, 2.6 mW in all.
     - Row power at tt with the routed counter on transistors behind
       pap_sw (3.341 mW in the CI run of 0822bd4, 0.399 mW of it the counter). It misses, because the counter's clock trees and
       full-rate registers cost more than its 0.35 mW budget and the IP
       more than its 2.4 mW; pending with three attempts
       (doc/attempts/power_*.md).
   * - R12
     - The routed counter leaks 0.25 to 0.6 uA at ff and 85 C.
     - low
     - The lv share of idle current is 0.6 uA with the counter at half.
     - Row idle_current at ff_hot with the routed counter behind pap_sw
       (0.328 uA in the CI run of 0822bd4, 0.052 uA of it through pap_sw). The counter alone leaked 0.89 uA, more than this review
       expected, so pap_sw removes its supply while EN is low
       (doc/failures.md).
   * - R13
     - Extracted runs and faults at every corner bring CI near 35 minutes
       on 8 cores.
     - low
     - Faults aim at the path bench and mismatch runs only where a row
       needs it.
     - The wall time of each CI run is printed at its end.

Case found in a second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - No run measured comparator offset, because mismatch ran only on the
       path and power-up benches. A pair drawn for 30 mV at three sigma
       costs 1.37 LSB on top of quantisation and every row still passed.
     - medium
     - A mismatch run on the comparator itself. The model will take the
       measured offset once it exists.
     - Own row cmp_offset: offset.vos_mv within 6 mV at three sigma of 16
       fixed-seed samples at every corner. It misses at tt and the fast
       corners and is pending. The model bench runs bench/offset.sp at its
       corner and turns the offset into a time shift through SNS's slope.

Faults found in the first cut
-----------------------------

The first cut was read again as built and measured. Figures in the failing
cases are from the CI run of commit 057b71c unless a cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - When D falls, A dips to -0.16 V at ss_hot and -0.28 V at fs_hot
       before it rises, because MN1's gate-drain capacitance cancels CA's
       kick. The flip rests on contention and DCD reaches -70.5 ps
       (fs_hot) and +59.4 ps (sf_cold) at three sigma.
     - high
     - Both OUT edges now come from a rising latch node: OUT is set when B
       rises and reset when A rises, through a hold in pap_drv that keeps
       OUT while the latch passes between states. The kick capacitors stay
       (16 fF), and the path bench prints their net step on A and B.
     - Row dcd at five corners with 16 samples. The net step is negative at
       every corner (path.kick_a_mv and path.kick_b_mv). Nominal DCD now
       spans 11.6 ps over the corners against 88 ps, and every corner
       holds 40 ps with mismatch, pap_ls and pap_drv extracted (ss_hot
       -18.6 to +39.7 ps, CI run of a72b0c7).
   * - V2
     - The rising path's parts add up to 839 ps at ss_hot and 447 ps at
       ff_hot, so 450 ps cannot be met with the specified blocks.
     - high
     - None within the four blocks. The delay rows are recorded as out of
       reach with three attempts (doc/attempts/delay_*.md) and stay
       printed with their best figure. doc/design_notes.rst gives the
       floor's parts again, for the second cut and the present one.
     - Rows delay_rise and delay_fall at every corner; path.part_*_ps.
   * - V3
     - A bridge's unknown bit sits at vdd/2 and was summed as an analog
       weight, so a half-level CODE bit passed 2 LSB.
     - medium
     - testmode and testmode_hold decide each bit against 0.1 and 0.9 of
       vdd and count a level between as a gross error of 100 LSB.
     - Rows code_error and code_hold.
   * - V4
     - A TCLK pause inside a window gives a wrong code with VALID high.
     - medium
     - The tester procedure keeps TCLK running from TRST_N rising to VALID.
     - The model bench prints a code with TCLK stopped for 1 ns inside a
       K = 64 window, 14 to 54 for a 50 % input; the datasheet's tester
       procedure and blind spots give the rule and the case.
   * - V5
     - The power bench held no counter and averaged 7.88 TCLK periods.
     - medium
     - The bench now averages one K = 64 window, 64 TCLK periods and 65
       whole data periods. The counter joins on transistors with its
       routed netlist.
     - Row power with the routed counter on transistors behind pap_sw
       over the 64 counting periods, and own row power_ip for the IP
       without it (3.341 mW and 2.941 mW in the CI run of 0822bd4); both pending with three attempts.
   * - V6
     - At ss_hot the latch nodes do not settle within a bit, so an isolated
       edge of PRBS7 is slower than the 1010 figure.
     - low
     - The datasheet gives the worst PRBS7 edge beside the 1010 figure.
     - The whole bench's post-processing (bench/post/whole.py) prints the
       1 Gb/s PRBS7 edges' spread and the latest edge after the mean at
       every corner (in the CI run of 0822bd4 the latest edge comes 24.8 ps after the mean at ss_hot, with a spread of 53.7 ps, and 1.8 to 5.8 ps after it elsewhere; the datasheet gives both beside the 1010 delay). The model takes every delay from 1010 and
       does not give the isolated edge.
   * - V7
     - The pending list left out a corner where skew_fall missed.
     - low
     - Every pending line names each corner where its row misses.
     - signoff/pending, read at each review.
   * - V8
     - DB's 20-80 % edge was 175 ps against 67 ps for D at tt, so the two
       latch halves were driven unequally.
     - medium-high
     - D and DB pass paths of equal composition (gate, NAND2, gate,
       inverter; inverter, NOR2, gate, inverter) with equal final stages.
     - The path bench prints both edges; own rows buf_edge_rise and
       buf_edge_fall hold their difference within 10 ps at every corner.

Faults found in the changed plan
--------------------------------

The plan's pap_buf and pap_drv changed after the first cut, and the change
was reviewed before the design work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - A kick can lift the rising node past the hold's threshold before
       the other node falls, and a NOR set-reset pair then fires on the
       wrong event.
     - high
     - The hold is a C-element on A and B's complement, which holds in both
       intermediate states. The kick's net step is negative at every
       corner, so both nodes high does not occur.
     - Row dcd at every corner with mismatch; the path bench prints
       path.overlap_set_ps and path.overlap_reset_ps, the time that A and
       B spend both above (positive) or both below (negative) vddh/2.
   * - W2
     - Two NAND2 paths leave D and DB both low with EN low.
     - high
     - DB comes from a NOR2 with EN's complement, so D is low and DB high
       with EN low.
     - Row idle_current at ff_hot; the idle bench prints idle.d_v and
       idle.db_v.
   * - W3
     - With VDD absent the hold could settle by mismatch before A charges.
     - high
     - X drives its own NMOS on the hold's node, so OUT is low from the
       start of a VDDH ramp.
     - Rows powerup_hold and powerup_mismatch; the recorded run
       ``make powerup-mp2`` (MP2's threshold moved 6.75 mV, 50 mV and
       150 mV in B's favour at sf_cold and fs_hot) kept OUT at 12.6 mV or
       less on the schematic of a72b0c7, where the second cut reached
       0.79 V at 150 mV.
   * - W4
     - The hold's 0.46 mW took the budget over 3 mW once the counter joins.
     - medium
     - The hold, the latch loads and the buffer were sized down, but the IP
       without the counter takes 2.941 mW at tt (CI run of a72b0c7). A scratch
       breakdown at tt, whose run was lost with a machine restart, gave
       the hold 0.34 mW, over its 0.2 mW: its two stacks and keeper switch
       at VDDH on every edge.
     - Row power (3 mW) and own row power_ip (2.4 mW), both pending with
       three attempts (doc/attempts/power_*.md); power.ip_mw prints the
       IP's share without the counter (2.941 mW in the CI run of 0822bd4).
   * - W5
     - The mismatch budget counted only the pull-downs.
     - medium
     - MP1 and MP2 have 5.0 um2 of gate each (8.1/0.62 um), and each hold
       input carries 5.2 um2 (A on the hold's 4 um NMOS and 8.5 um PMOS,
       B on an inverter of the same sizes).
     - Row dcd with 16 samples at every corner.

Counter clock gating
--------------------

The counter's clocking changed when its routed netlist joined the power
bench, and each step was reviewed from the specification and the changed
plan alone before it was kept. The first review read the counts and sum
behind latch-and-AND gates with the retiming flip-flop still in; the
second read the kit's clock gates, the latch capture of BIT and the
sum's gate as the retiming stage.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The gated counter still draws about 260 uW while counting by the
       plan's own figures (310 uW for the first cut, at most 51 uW of it
       in clock edges that gating removes), against the 59 uW that the
       IP leaves under 3 mW.
     - high
     - The kit's clock gate in place of latch and AND, the latch capture
       without the retiming flip-flop, VALID on the carry clock; measured
       on transistors at each step (doc/attempts/power_*.md). The row
       still misses.
     - Row power with the routed counter behind pap_sw; pending with three
       attempts.
   * - G2
     - The plan listed 16 flip-flops as the 18 of the window, leaving out
       the capture pair.
     - low
     - The design notes (Counter) list the registers as built.
     - doc/design_notes.rst.
   * - G3
     - A latch-and-AND gate glitches when TCLK reaches the AND more than
       a latch delay after the latch; at 80 ps in the reviewer's delayed
       model the upper count bits took a glitch and VALID came after 32
       samples.
     - medium
     - The kit's integrated clock gate, whose enable setup and hold its
       Liberty carries.
     - The flow's setup and hold rows, which include clock gating checks;
       row gate_bench on the routed netlist.
   * - G4
     - The BIT latch has 152 ps from the latest decision (864 ps at the
       slow corner) to TCLK's falling edge at the port, against a setup
       of 159 to 180 ps in the slow Liberty, so it relies on the clock
       tree's insertion delay; a TCLK of 49 % duty takes another 20 ps.
     - medium
     - BIT's 0.864 ns input delay and a TCLK high time of 1.0 ns in the
       SDC, and the flow's slow setup row must hold. A falling-edge
       flip-flop was tried in the latch's place and missed by 106 ps,
       because the tree delayed its clock (doc/failures.md).
     - Row setup_slack_slow: the latch borrows 0.38 ns of 0.96 ns, and
       OpenSTA reports it at zero slack (doc/design_notes.rst, Counter).
   * - G5
     - The second plan's power argument counted flip-flops only, and five
       gates and the latch clocked on every edge add about 90 uW.
     - medium
     - Measured on transistors before the change was kept, routed with
       the clock tree (doc/attempts/power_2_kit_gates.md).
     - Row power, pending.

The reviewers also noted two traps of Icarus 13 for a reset test:
``$isunknown`` of a concatenation reads one for known values, and a
variable initialised low gives an asynchronous reset no edge. The
project's benches test each output alone and drive TRST_N low from an
initial block after time zero.

Counter supply switch
---------------------

pap_sw was added when the routed counter's leakage took the idle row past
1 uA, and the change was reviewed from the specification and the changed
plan alone. The reviewer worked the cases on a stand-in counter of the
kit's cells (83 cells, 0.42 to 0.52 mA while counting) behind a 40 um
header, where the design has 120/0.3 um.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - The header supplies the clock edges itself (its 73 ps time constant
       is far shorter than a period), so VDDC dips to 1.005 V at ss and
       1.08 V, and a flip-flop and six gates took 12.8 % longer than at
       the slow Liberty's condition, more than the flow's 5 % derate. A
       path signed off at zero slack would miss by about 150 ps.
     - medium
     - None in the flow. The routed counter's setup paths other than the
       borrowing BIT latch have 0.59 ns of slack at the slow corner, about
       30 % of their delay, and the latch borrows 0.38 ns of 0.96 ns.
     - ``signoff sim signoff/papshift.toml gates --corner ss_hot
       --samples 0`` on commit 39f5ce3, the routed counter behind pap_sw:
       CODE 37 with no wrong bit. Row gate_code holds it at tt only in
       CI, so ss_hot rests on that run.
   * - P2
     - VDDC decays only through the counter's leakage (tens of us at tt,
       ms at ss and -20 C), so with EN pulsed low and TRST_N high the
       counter keeps its count and the next window reads 4.4 LSB off;
       CODE and VALID keep stale values meanwhile.
     - medium
     - The tester procedure keeps TRST_N low whenever EN is low and
       raises EN only with TRST_N low (doc/datasheet.md).
     - The datasheet's procedure; no bench pulses EN with TRST_N high.
   * - P3
     - The header's off current was put at 40 nA; the reviewer's 40 um
       device at L = 0.13 um leaks 147 nA at ff and 85 C.
     - low
     - The header is 120/0.3 um, which leaks less per um.
     - Row idle_current at ff_hot: the counter's supply draws 0.052 uA
       (``signoff sim signoff/papshift.toml idle --corner ff_hot
       --samples 0`` on commit 39f5ce3).
   * - P4
     - Only the power row loads pap_sw, at tt.
     - low
     - As P1.
     - As P1.

The reviewer also checked that an antenna diode of the kit (sg13g2_antennanp)
on TCLK, TRST_N or BIT would back-power VDDC while the inputs are high and
EN is low; the routed netlist has no antenna cell. VDDC reached 90 % within
0.8 ns of EN at every corner the reviewer ran, and every flip-flop came up
reset with TRST_N low.

Review of the drawn core
------------------------

The drawn core (commit 2e60160) was read again with pap_ls and pap_drv
extracted, from its netlists, benches and records and a clean-clone CI
run. Figures in the failing cases are from that reading. Figures in the
other columns are from the CI run of commit 9709f52 unless a cell names
another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The kick nets against its own direction at every corner (B -49 to
       -181 mV, A -21 to -168 mV), because the 40 um pull-downs' gate-drain
       coupling outweighs CA and CB (16 fF), so the latch flips by
       contention.
     - high
     - None kept. Larger capacitors, lighter latches and a middle latch
       with the buffer retuned all turned both kicks positive at every
       corner, but each took the dcd row past 40 ps at ss_hot with 16
       samples (doc/attempts/kick_*.md).
     - Rows kick_b and kick_a at every corner, pending with three
       attempts: B -57.9 (ss_hot) to -221.6 mV (ff_hot), A -20.9 to -190.5 mV.
   * - X2
     - Power 3.341 mW at tt against 3 mW; the IP takes 2.941 mW.
     - high
     - The three-stage buffer takes 0.14 mW less (0.282 against 0.422 mW
       from VDD in the path bench at tt, commit 2fcaba9). The lighter
       latches that would close the row miss the dcd row
       (doc/attempts/power_4_three_stage_buffer.md).
     - Rows power and power_ip at tt, pending: 3.215 mW with the counter and 2.816 mW for the IP (the power deck alone on commit 40039a3, README.md).
   * - X3
     - Delay 996 ps at tt against the first cut's floor of 534 ps; an
       800 ps pulse reaches OUT at ss_hot as 657 ps.
     - medium-high
     - The buffer went from four stages to three. A hold on the last
       stage's gate saved two hv stages but lost the 40 % pulse at ss_hot
       and was not kept (doc/attempts/delay_4_three_stage_buffer.md).
     - Rows delay_rise and delay_fall, out of reach: rise 807.9 ps (ff_hot) to 1492.9 ps (ss_hot), fall 801.5 to 1498.0 ps. Row
       pulse_loss (500 ps isolated pulse) at every corner: 86.0 ps at tt and 41.8 ps at ff_hot; at sf_cold, ss_hot and fs_hot the pulse never reaches OUT and the row reads its whole width, so it stays pending.
   * - X4
     - At ss_hot the 40 % point sits on the steep part of the pulse-loss
       curve, so the datasheet's claim that both windows pass every die
       that meets the dcd row was false there.
     - medium-high
     - ``make transfer`` sweeps OUT's high time against DIN's at every
       corner and fits the 40 % point's spread against the DCD of the
       same 16 samples; the datasheet takes the second test point and
       both windows from it.
     - ``make transfer`` on commit 9709f52 with the CI run's DCD samples:
       OUT at the 40 % point moves 0.84 to 0.97 ps per ps of DCD at four
       corners and 2.19 at ss_hot, and the windows became 29 to 35 (50 %)
       and 16 to 29 (40 %), in the datasheet with the transfer curve.
   * - X5
     - bench/post/bits.py paired each OUT crossing with the latest source
       edge, so a path later than one bit read right only by a majority
       of two crossings, and a record with no crossing read a latency of
       zero.
     - medium
     - Crossings pair with source edges in order after the idle lead-in,
       and a record with no crossing fails.
     - tests/test_bits.py: latencies of 1.7 and 2.4 bits, a pattern of
       mostly one-bit runs, and a flat record. Rows job_tt and job.
   * - X6
     - DCD at ss_hot was 39.73 ps at three sigma of 16 samples, and other
       seeds gave more.
     - medium
     - XHN2 from 3.0 to 3.2 um re-centres the extracted path at ss_hot
       (doc/failures.md). No change reached 30 ps at every corner with a
       kick in its own direction.
     - Row dcd at every corner with 16 samples: -34.5 ps (sf_cold) to 36.7 ps (ss_hot), held at every corner.

Buffer and driver change
------------------------

The three-stage buffer and a driver whose hold node drives the last stage
were reviewed from the specification and the changed plan alone, by hand
and with the reviewer's own small decks on the kit's models. The driver
form was not kept (doc/attempts/delay_4_three_stage_buffer.md), so its
finding stands as a reason against it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - The set is launched by D rising and the reset by DB rising, and
       these cross the shared NAND2 by different devices (two NMOS-type
       and one PMOS-type stage against one and two). In the reviewer's
       sizing the launch skew ran from -18.6 ps (sf_cold) to +5.3 ps
       (fs_hot) against 5 ps allotted.
     - medium
     - The NAND2's N to P ratio and XHN2 centre the whole path's DCD over
       the corners, since the buffer's term has the opposite sign to the
       latch's at sf_cold. The skew rows hold D against DB for one DIN
       edge, which is what the latch halves see.
     - Row dcd at every corner with mismatch; rows skew_rise and
       skew_fall at every corner: skew_rise -2.1 to 0.6 ps and skew_fall -1.5 to 3.3 ps, met at every corner, and dcd as X6.
   * - B2
     - In the driver that was not kept, the set pad tracks the reset's
       extra NMOS stage, but its PMOS stage drives OUT while the reset's
       drives only YB, so the driver's term spread 19 ps over the corners.
     - medium
     - The form was not kept.
     - None needed.

The reviewer found sound: EN low and EN's edges with DIN high or low, the
power-up ramps with VDD absent (at most 7.1 mV on OUT in the reviewer's
model), both intermediate states of the latch, no static crowbar, and the
transmission gate's split of its edges between its NMOS and PMOS.

Findings on the landed path
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - DIN from the kit's sg13g2_buf_4 at ss_hot gave -8.1 ps of DCD against the model's 2.8 ps, nominal.
     - medium
     - The datasheet, README and notes name the bench's DIN driver.
     - Documents only.
   * - L2
     - At ss, VDD 1.08 V, VDDH 2.75 V, DCD's mean less three sigma read -52.6 ps (85 C) and -41.5 ps (-20 C).
     - high
     - MN1, MN2 52 um, MP in four gates, XHN2 3.4 um.
     - Row dcd_ss_vddh_max.
