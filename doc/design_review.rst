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
       MP2's threshold moved 3 sigma is not built yet (pending).
   * - R3
     - VDD 1.08 V with VDDH 2.75 V at -20 C leaves MN 0.26 V of overdrive
       against the strongest MP, so a 2:1 margin falls to 1:1.
     - high
     - Corner sf_cold is in CI; the latch ratio was sized there (MN 48 um
       against MP 6 um, 1.5 times at mid-rail in a scratch operating-point
       run).
     - Every row runs at sf_cold.
   * - R4
     - The latch's rise less fall follows MP2 against MN2 less MP2 and moves
       by 70 ps or more across the corners.
     - high
     - The kick carries part of the flip, and mismatch has 16 ps of the DCD
       budget. The split pre-drivers did not help (doc/design_notes.rst).
     - Row dcd at five corners with 16 samples. It misses (mean and three
       sigma reach -70.5 ps at fs_hot and +59.4 ps at sf_cold) and is
       pending.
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
       at three sigma at tt, 9.0 mV at ff_hot) and is pending.
   * - R7
     - D needs one inversion more than DB, and one lv stage of skew gives
       about -50 ps of DCD.
     - medium
     - Always-on transmission gate in the DB path and a weak cross-coupled
       pair between D and DB.
     - Own rows skew_rise and skew_fall at every corner (5 ps). The skewed
       corners miss and both are pending.
   * - R8
     - A late decision and a clock-tree delay let the counter take the old
       bit on one sample and the new one on the next.
     - medium
     - BIT is captured on TCLK's falling edge and retimed to its rising
       edge.
     - Counter bench (row counter_bench) moves BIT's change across the
       cycle. The flow's hold rows with the comparator's delays are not
       built yet (pending).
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
     - Model cases at 1 ns and 3 ns and a transistor run at 3 ns are not
       built yet (pending, with the model and the datasheet).
   * - R11
     - The counter's flip-flops and the latch nodes were undercounted, and
       the first power table came to 3.2 mW.
     - medium
     - Per-node budget with the counter from its Liberty, 2.6 mW in all.
     - Row power at tt (2.59 mW). The counter runs co-simulated and draws no current
       in that bench until its routed netlist exists (pending).
   * - R12
     - The routed counter leaks 0.25 to 0.6 uA at ff and 85 C.
     - low
     - The lv share of idle current is 0.6 uA with the counter at half.
     - Row idle_current at ff_hot (0.24 uA), for now without the counter
       (pending).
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
       corners and is pending; the model input is pending with the model.
