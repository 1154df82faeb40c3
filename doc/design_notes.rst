Design notes
============

Delay split from measured FO4
-----------------------------

We measured one sg13_lv and one sg13_hv inverter at fanout four before sizing,
with bench/fo4.sp (lv 1/2 um at 0.13 um, hv 1/2 um at 0.45/0.40 um, junction
areas from the kit's models). The figures come from
``signoff sim signoff/papshift.toml fo4 --corner C --samples 0`` on the
schematic; ``make fo4`` repeats the two corners that set the split.

======== ============ ============
corner   lv FO4 (ps)  hv FO4 (ps)
======== ============ ============
tt       78.7         194.7
ss_hot   122.1        278.1
sf_cold  98.0         160.6
fs_hot   69.4         250.2
ff_hot   57.6         180.2
======== ============ ============

The hv stage costs 2.3 times the lv stage at ss_hot, and the latch's
pull-down sees VDD on an hv gate. In an operating-point run of single
1 um devices at the ss_hot models (a scratch deck run directly with
ngspice), the hv NMOS gives 25 uA/um with its gate at VDD against
212 uA/um at full VDDH, and the hv PMOS gives 86 uA/um. A scratch run of
the last stage alone with a 100 ps input ramp at ss_hot showed that it
needs about 36 um of PMOS and 17 um of NMOS for 20-80 % edges below
150 ps into 150 fF plus the sampler, which is about 100 fF of gate.
Rebuilt from these figures, the split at ss_hot is (the measured column
comes from the scratch path deck described below, on the first cut):

============ =================== ==============================================
stage        rebuilt (ps)        measured on the first cut, ss_hot (ps)
============ =================== ==============================================
pap_buf      2 lv stages, 160    180 (DIN to D)
pap_ls       latch rise, 300     470 (D to B rising)
pap_drv      2 hv stages, 450    430 (B to OUT)
total        910                 1010 rising, 1140 falling
============ =================== ==============================================

The plan's 450 ps does not close with two hv stages behind a cross-coupled
latch. Each hv stage into its own fanout costs close to an hv FO4, and the
latch's rising edge depends on an hv PMOS charging a node that carries the
driver's input. We keep the rows and their figures, and the delay rows stay
pending.

First cut and its tuning
------------------------

All figures are from bench/path.sp (third period of 1010 at 1 Gb/s, 150 fF
plus the sampler), nominal devices. The tuning attempts used a scratch copy
of the path bench with the sampler replaced by its load (17.5 fF and
64 kOhm), run directly with ngspice at each corner's models. The committed
rows are from ``signoff sim signoff/papshift.toml path --corner C
--samples 0`` on the netlists of their commit.

================================ ========= ======= ======= ======= ==========
attempt                          corner    rise    fall    DCD     edges
                                           (ps)    (ps)    (ps)    (ps)
================================ ========= ======= ======= ======= ==========
1. plan sizes, 4-stage buffer,   tt        1019    644     -375    104 / 89
   MN 16 um, MP 2 um, CA 30 fF   sf_cold   1151    917     -234    83 / 83
                                 ss_hot    OUT did not toggle
2. first cut: 2-stage buffer,    tt        685     681     -4      87 / 98
   MN 32 um, MP 4 um, CA 24 fF,  sf_cold   801     871     +70     68 / 81
   low-threshold first stage     ss_hot    1011    1141    +130    127 / 139
                                 fs_hot    755     688     -67     114 / 124
                                 ff_hot    570     527     -43     79 / 92
3. split pre-drivers from B,     tt        658     758     +100    95 / 183
   each skewed for fast turn-off ss_hot    923     1284    +361    160 / 248
4. split pre-drivers, one        tt        583     598             
   started by A and one by B     ss_hot    889     999             257 / 444
5. four-stage driver, taper 2.3  ss_hot    1251    1088            116 / 97
6. kick capacitors of 96 fF      ss_hot    1002    993             135 / 137
7. second cut: buffer twice as   tt        600     587     -13     88 / 102
   strong, MN 48 um in narrow    sf_cold   660     697     +37     68 / 85
   fingers, MP 6 um, CA 24 fF,   ss_hot    965     975     +10     130 / 145
   last stage 17/36 um           fs_hot    670     619     -51     117 / 130
                                 ff_hot    498     469     -29     79 / 96
================================ ========= ======= ======= ======= ==========

Attempt 4 overlaps the last stage's devices. Both latch nodes are low during
either transition, so a static pre-driver turns the opposite device off only
when the slow rising node arrives, and the crowbar took the power at tt to
4.7 mW. Attempt 3 removed the crowbar but gave each last-stage gate a weaker
edge. We keep the two-stage driver. With the kick capacitors at 6 fF the
second cut was 40 ps faster at ss_hot, but the kick is the technique that
sets this latch apart and its capacitors match better than the pull-downs,
so we keep 24 fF and the kick ratio is now near 0.15.

Why 450 ps is out of reach here
-------------------------------

The rising latch node sets a floor. For the latch to flip at sf_cold, MN
must be about 1.5 times MP at mid-rail, with 31 uA/um for MN against
169 uA/um for MP (operating-point runs of single devices at the sf_cold
models, scratch deck). So each um of MN allows about 9 uA of MP current at
ss_hot, while it brings about 2 fF to the node (its drain, the loads'
drains and gates, and the reset devices). The rising node then moves at no
more than about 5 mV/ps whatever the scale, which is at least 200 ps to
VDDH/2 with no external load. With about 130 ps for the buffer, 100 ps for
the pull-down and 250 ps for two hv stages, the path comes to at least
700 ps at ss_hot. The second cut reaches 965 ps there. Removing the reset
devices, the dummy stage or the kick capacitors each gained only 20 to
50 ps at ss_hot in the scratch path deck, so no single load dominates. Meeting the row needs a
driver that switches on whichever latch node falls, which the static
arrangement here cannot do, or an architecture other than the plan's.

The latch's rise less fall still moves by about 90 ps across the corners
(nominal DCD from -51 ps at fs_hot to +37 ps at sf_cold, from the
``signoff sim`` rows of attempt 7). In the scratch deck the
mismatch sigma of DCD over 16 samples was 5 to 12 ps, so the dcd row misses
at the skewed corners. It follows the ratio of MP2's current to MN2's, as
the review of the plan predicted.

D and DB alignment
------------------

In the CI run of ac0c47f, the transmission gate in the DB path and the
weak cross-coupled pair hold D against DB to within 8 ps at tt and ff_hot
on the second cut, but the falling edge reaches 12 to 16 ps at fs_hot and
ss_hot. D rises on a PMOS
while DB falls on an NMOS, so the skewed corners move the two edges apart.
A stronger D driver brought the falling edge at sf_cold from -34 ps
(``signoff sim`` of the first cut) to -6 ps (the same CI run).

Comparator
----------

The first comparator was the single-stack PMOS-input StrongARM of the plan.
It decided too late and kept a memory of its last decision (doc/failures.md),
so we replaced it by a double-tail variant of the same family. The PMOS input
pair (16 um by 0.4 um) resets its drains low while TCLK is low, and its drains
drive NMOS devices in series with the latch's NMOS pair, so the latch draws
no current until the first stage has gain. A NAND3 of TCLK and both latch
outputs switches the input stage's tail off as soon as the latch decides.
The pair then never reaches full inversion, which keeps its channel charge
and so the kickback small. The NOR SR latch holds BIT through the reset
phase as before, and VREF still passes a 6 kOhm rppd onto a cmim of about
C1 + C2, so both inputs see the same source.

======== ======== ===========
corner   errors   decide (ps)
======== ======== ===========
tt       0        551
sf_cold  0        705
ss_hot   0        864
fs_hot   0        463
ff_hot   0        391
======== ======== ===========

These figures are from the CI run of commit ac0c47f (bench/cmp.sp at each
corner). The offset over 16 fixed-seed samples, as mean plus three sigma,
is 6.0 mV at tt, 5.4 mV at sf_cold, 5.8 mV at ss_hot, 8.3 mV at fs_hot and
9.0 mV at ff_hot in the same run, against the 6 mV that the test-mode
budget allows. The next step is a
longer NMOS under the latch and a wider pair, checked again for decision
time at ss_hot, where 865 ps leaves 150 ps before TCLK falls.

Open risks
----------

- The NOR SR latch of pap_cmp has no defined power-up state. It settled in
  every transient run so far, but nothing sets its direction.
- X takes 3.4 ns to fall and XB 5.2 ns to rise after EN rises at ss_hot
  (a scratch rerun of the CI path deck of ac0c47f with two more measures),
  so data is valid about 6 ns after EN. The datasheet will give this time.
- The power row averages 16 ns (eight data periods) and not a whole
  K-sample window, and the counter draws no current in it.
