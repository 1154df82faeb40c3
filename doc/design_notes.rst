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
                                 ss_hot    --      --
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

At ss_hot, OUT of attempt 1 did not toggle. Attempt 4 overlaps the last stage's devices. Both latch nodes are low during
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

The floor's parts, measured again
---------------------------------

The path bench prints the four parts of the rising path: DIN to D
(buffer), D to A falling (pull-down), A falling to B rising (latch) and B
rising to OUT (driver), each at the half-swing points. On the second cut
(attempt 7 above), in scratch runs of a copy of bench/path.sp on the
netlists of commit 057b71c at each corner's models, nominal devices:

========= ========= =========== ========= ========= ==========
corner    buffer    pull-down   latch     driver    total
          (ps)      (ps)        (ps)      (ps)      (ps)
========= ========= =========== ========= ========= ==========
tt        110.6     80.2        192.5     216.9     600.2
sf_cold   136.1     149.8       199.5     175.1     660.5
ss_hot    177.3     155.2       303.8     329.5     965.8
fs_hot    99.2      56.7        234.5     280.1     670.5
ff_hot    83.8      58.7        165.0     190.7     498.2
========= ========= =========== ========= ========= ==========

The driver column is the best driver measured at each corner: the
second cut's two hv stages from B. The split pre-drivers (delay attempt 2)
and the four-stage taper (attempt 5 above) were slower at every corner
where they ran. Even the buffer and the pull-down together, which no
latch or driver change can shorten, take 190 to 332 ps, and a latch rise
of 165 to 304 ps comes on top. The records of the three delay attempts
are doc/attempts/delay_1_first_cut.md, delay_2_split_predrivers.md and
delay_3_second_cut.md; the limits file marks both delay rows as out of
reach, and no further attempt was spent on delay.

The present design
------------------

The second cut's DCD moved by 88 ps across the corners (review finding
V1): its OUT rose on MP2 charging B and fell on MN2 pulling B down against
MP2, so the two edges followed different device ratios. In the present
design both edges of OUT are the same kind of event, a rising latch node,
so the ratio that moves one moves the other alike.

- pap_buf takes DIN and EN into one NAND2 that feeds both paths, so its
  delay and process skew are common to D and DB. D then passes a
  transmission gate and an inverter, DB two inverters, and the two final
  inverters are identical. The gate passes a falling edge on its NMOS and
  a rising one on its PMOS, so each edge of D crosses as many NMOS-type
  and PMOS-type stages as the matching edge of DB (V8). A weak pair
  between the final inverters' inputs gives the gate's slow tails the
  inverter's edge, and a second weak pair joins D and DB. With EN low, D
  is low and DB high (W2). The buffer had four stages a path before, and
  the three-stage form is 54 ps faster at tt and 87 ps at ss_hot and takes
  0.14 mW less (doc/attempts/delay_4_three_stage_buffer.md).
- pap_ls keeps the plan's latch, kick capacitors and reset. MN1 and MN2
  are 52 um, MP1 and MP2 8.1/0.62 um in four gates (5 um2 of gate, W/L
  13, W5), and CA and CB 16 fF. The pull-downs are sized at ss with VDDH
  at 2.75 V, where their 1.08 V gates meet the strongest loads.
- pap_drv sets OUT when B rises and resets it when A rises. The hold is a
  C-element on A and on B's complement, so it holds while both latch
  nodes are low and while both are high (W1), and X pulls its node low
  directly, so OUT is low from the start of a VDDH ramp (W3). The reset
  stack's lower NMOS (XHN2, 3.4 um) slows the reset by the set's extra
  inverter and centres DCD over the corners. A mid stage
  (5.6 um of NMOS, 9.6 um of PMOS) and the last stage (15 um of NMOS,
  34 um of PMOS) follow. B drives an
  inverter with the same gate area as the hold's A inputs, so A and B
  carry equal loads.

Each of these choices costs more than 50 ps of delay, for the reasons
below. The parts of the present design come from the final CI run
(``bash .ci/run`` on a clean clone of commit 777dea8), pap_ls and pap_drv
extracted, nominal devices:

======= =========== ============== ========== =========== =============== ===============
corner  buffer (ps) pull-down (ps) latch (ps) driver (ps) rise delay (ps) fall delay (ps)
======= =========== ============== ========== =========== =============== ===============
tt      151.1       100.5          286.5      422.9       961.0           950.2
sf_cold 184.6       170.8          265.2      341.2       961.9           949.9
ss_hot  237.8       186.8          442.7      618.8       1486.1          1489.2
fs_hot  136.7       72.3           372.3      547.4       1128.6          1116.8
ff_hot  112.4       70.8           253.2      379.2       815.5           805.1
======= =========== ============== ========== =========== =============== ===============

Against the second cut:

- The driver part grew from 217 ps to 420 ps at tt, because the
  hold and the mid stage put two more hv stages between B and the last
  stage. They are what makes both edges latch-rise events; without them
  DCD spread 88 ps over the corners, and the dcd row is the binding one.
- The latch part grew from 193 ps to 287 ps at tt. MP1 and MP2
  went from W/L 15 to W/L 13 and MN from 48 um to 40 um, and the kick
  capacitors from 24 fF to 16 fF, because the hold and the mid stage took
  the power that the 3 mW row leaves, and the longer loads give the
  area that mismatch needs (W5). The latch's contention current follows
  MP's W/L: at W/L 15 the power row read 3.047 mW (CI run of 9bcb0b2), at
  W/L 10.5 a 40 % duty input no longer reached OUT at ss_hot (CI run of
  3eb6c89; doc/failures.md). W/L 13 with a lighter mid stage meets both.
- The buffer part went from 111 ps to 147 ps at tt: both paths now have
  three stages after one shared NAND2, which the skew and edge rows need
  (V8). The four-stage buffer before it took 200 ps.
- MN then grew to 52 um, which holds DCD at ss with VDDH at 2.75 V
  (below) and costs 0.11 mW at tt. The wider pull-down shortens the
  flip's contention at sf_cold and ss_hot and adds junction to A and B,
  so the pull-down part fell by 34 ps at sf_cold and 17 ps at ss_hot,
  and the latch part rose by 5 to 18 ps at tt, fs_hot and ff_hot.

DCD with mismatch
-----------------

The dcd row is judged at mean minus and plus three sigma of 16
fixed-seed mismatch samples, with pap_ls and pap_drv extracted. Own row
dcd_ss_vddh_max holds the same figure at ss with VDDH at 2.75 V and the
wcs passives, at 85 C and at -20 C, which the ranges allow and the
locked corners do not pair. In the final CI run (``bash .ci/run`` on a
clean clone of commit 777dea8), beside sixteen other seeds
(``signoff sim signoff/papshift.toml path --seed 2`` on the same commit):

================= ============ ========= ========== ===================== =============
condition         nominal (ps) mean (ps) sigma (ps) mean -/+ 3 sigma (ps) seed 2 (ps)
================= ============ ========= ========== ===================== =============
tt                -10.7        -9.6      5.5        -26.2 to 7.0          -23.9 to 1.9
sf_cold           -12.0        -10.9     7.3        -32.9 to 11.2         -31.2 to 6.8
ss_hot            3.1          5.7       10.8       -26.6 to 37.9         -28.6 to 32.4
fs_hot            -11.9        -10.4     5.9        -28.2 to 7.3          -25.2 to 0.4
ff_hot            -10.4        -9.6      4.8        -23.9 to 4.7          -21.9 to 0.5
ss, 2.75 V, 85 C  not run      -5.5      10.4       -36.7 to 25.7         -37.2 to 20.8
ss, 2.75 V, -20 C not run      -13.6     7.8        -37.1 to 10.0         -36.2 to 5.9
================= ============ ========= ========== ===================== =============

Both rows hold on both draws, with 2 to 4 ps to spare at ss_hot and at
the two crossings, so a change that redraws the samples can still move
them across 40 ps. At ss with VDDH at 2.75 V the pull-downs' 1.08 V
gates meet the strongest loads, and the flip's contention phase follows
the threshold mismatch of MN1 against MN2. MN1 and MN2 are 52 um for
that case: at 40 um the crossing read -52.6 ps at 85 C. A one-sigma sweep
of each device group's threshold, length and mobility on the extracted
path at ss_hot (scratch decks, nominal devices) gives 8.3 ps of sigma,
root-sum-square of 5.2 ps from pap_buf (mostly the length of its single
lv devices), 5.2 ps from pap_ls and 3.7 ps from pap_drv. The nominal
spread over the seven conditions is about 19 ps, with ss_hot on top:
the hold's reset slows more than its set at low VDDH, and XHN2 at 3.4 um
sets the balance between ss_hot and the crossings. No latch with a kick
in its own direction held the row at ss_hot (doc/attempts/kick_*.md):
there the loads' mismatch moved DCD by about 10 ps for each percent of
MP's current. The earlier attempts are recorded in
doc/attempts/dcd_1_second_cut.md, dcd_2_held_driver.md and
dcd_3_mismatch_area.md, and this failure in doc/failures.md.

The kick's net step is the change on B from DIN's rising crossing to D
at 90 % of VDD, and on A from DIN's falling crossing to DB at 90 %; the
path bench prints both as path.kick_b_mv and path.kick_a_mv. In the same
run (a negative overlap is the time that A and B spend both below
vddh/2 during a set and a reset):

======= ============== ============== ================ ==================
corner  kick on B (mV) kick on A (mV) overlap set (ps) overlap reset (ps)
======= ============== ============== ================ ==================
tt      -197.2         -178.8         -286.5           -279.7
sf_cold -134.8         -118.5         -265.2           -261.2
ss_hot  -102.8         -73.1          -442.7           -428.8
fs_hot  -282.5         -255.3         -372.3           -360.5
ff_hot  -291.4         -268.7         -253.2           -246.8
======= ============== ============== ================ ==================

The step is negative at every corner: MN's gate-drain capacitance carries
D's edge onto the node that must fall, as the review found (V1), and the
16 fF kick capacitors do not outweigh it. The 52 um pull-downs couple
more than the 40 um ones did (B -138.5 mV at tt in the CI run of commit
9709f52). Rows kick_b
and kick_a hold it and stay pending with three attempts. The flip still rests on
contention, and the hold makes DCD insensitive to it, because both edges
wait for a rising node.

Power
-----

The power bench averages both supplies over the 64 TCLK periods (65
data periods) in which the counter counts a K = 64 window, with the test
mode on and 1010 at 1 Gb/s, and the counter's routed netlist on
transistors behind pap_sw on a supply of its own. In the CI run of commit
0822bd4 (``bash .ci/run`` on a clean clone) it gives 3.341 mW at tt
against 3 mW: 2.941 mW for the IP (own row power_ip, 2.4 mW) and
0.399 mW for the counter. Both rows miss and are pending with three
attempts (doc/attempts/power_*.md). The deck steps at 5 ps, because at
2 ps the counter's transistors took the run past 10 minutes; the IP's
share read 2.9414 mW against 2.9413 mW at 2 ps before the counter joined.

A scratch split of the CI power deck of commit 8b5a4e8, with a zero-volt
source in each block's supply, gave the buffer 0.437 mW, the comparator
0.115 mW, pap_ls 1.036 mW and pap_drv 1.361 mW at tt. About 0.47 mW of
pap_drv's share charges the segment, and the rest charges the last
stage's gates, the mid stage and the hold at VDDH. In pap_ls the
charging of A and B and the contention against MP1 and MP2 take roughly
equal shares by a hand estimate. Power attempt 3 shows that trims of the driver, the buffer
and the divider save 125 uW at most, so the row needs a latch with less
contention.

D and DB alignment
------------------

With paths of equal composition, D and DB agree to within a few ps at
tt, but inside each path the rising output leads the falling one by a
margin that follows the process skew, because the final inverter
dominates each path's delay (doc/attempts/skew_3_equal_paths.md). In the
final CI run (``bash .ci/run`` on a clean clone of commit 8b5a4e8), pap_ls and pap_drv extracted:

======= ============== ============== =========== ============ =========== ============ ========================
corner  skew rise (ps) skew fall (ps) D rise (ps) DB rise (ps) D fall (ps) DB fall (ps) edge diff rise/fall (ps)
======= ============== ============== =========== ============ =========== ============ ========================
tt      -1.5           4.8            54.0        51.7         37.6        37.3         2.32/0.34
sf_cold 3.4            0.8            56.3        54.6         40.9        40.9         1.64/0.06
ss_hot  -0.5           6.6            80.0        76.2         54.6        54.7         3.80/-0.08
fs_hot  -6.7           10.2           54.0        51.0         38.7        37.5         3.04/1.12
ff_hot  -5.1           7.0            42.6        40.9         33.6        32.4         1.66/1.18
======= ============== ============== =========== ============ =========== ============ ========================

The 20-80 % edges of D and DB differ by at most 3.8 ps (own rows
buf_edge_rise and buf_edge_fall, 10 ps), where the first cut's DB edge
took 175 ps against 67 ps for D at tt.

Comparator
----------

The first comparator was the single-stack PMOS-input StrongARM of the
plan. It decided too late and kept a memory of its last decision
(doc/failures.md), so it became a double-tail variant of the same
family. The PMOS input pair (16 um by 0.4 um) resets its drains low while
TCLK is low, and its drains drive NMOS devices in series with the
latch's NMOS pair, so the latch draws no current until the first stage
has gain. A NAND3 of TCLK and both latch outputs switches the input
stage's tail off as soon as the latch decides. The pair then never
reaches full inversion, which keeps its channel charge and so the
kickback small. The NOR SR latch holds BIT through the reset phase, and
VREF passes a 6 kOhm rppd onto a cmim of about C1 + C2, so both inputs
see the same source. In the final CI run (``bash .ci/run`` on a clean clone of commit 8b5a4e8):

======== ======== =========== ==========================
corner   errors   decide (ps) offset, mean -/+ 3 sigma
                              (mV)
======== ======== =========== ==========================
tt       0        550.8       -5.9 to 6.0
sf_cold  0        704.5       -5.0 to 5.4
ss_hot   0        863.9       -4.6 to 5.8
fs_hot   0        463.3       -6.5 to 8.3
ff_hot   0        390.6       -8.7 to 9.0
======== ======== =========== ==========================

The offset misses 6 mV at three sigma at tt (by 0.01 mV), fs_hot and ff_hot. A wider pair with
longer feed devices (doc/attempts/cmp_offset_3_wider_pair.md) pushed the
ss_hot decision past half a TCLK period, which breaks the test mode, so
the present design stays, and the row keeps its three records and its
best figure.

Crossings
---------

``make crossings`` runs the path bench (pap_ls and pap_drv extracted)
and each block's shortest bench (pap_buf, pap_div and pap_cmp on the
schematic) once at six crossings outside CI. The figures below are from
that sweep on commit a72b0c7, run one crossing a job, six at a time,
each in its own copy of the checkout, with the same ``signoff sim
bench/crossings.toml BENCH --corner C --samples 0`` commands that the
make target runs.

============== ======= ======= ===== ===== ====== ====== ====== =========== ===============
crossing       tpd     tpd     rise  fall  DCD    skew   skew   edge diff   kick B / A
               rise    fall                       rise   fall   rise / fall
               (ps)    (ps)    (ps)  (ps)  (ps)   (ps)   (ps)   (ps)        (mV)
============== ======= ======= ===== ===== ====== ====== ====== =========== ===============
ss_cold        1286.4  1266.1  90.7  88.7  -20.3  3.0    2.1    2.80/-0.68  -54.1/-33.2
ff_cold        681.3   676.7   64.5  67.8  -4.6   -3.2   4.0    0.91/0.32   -181.4/-175.0
fs_hot_lowvdd  1172.9  1171.9  99.1  96.4  -1.0   -7.4   9.0    2.13/-0.10  -110.5/-106.7
sf_hot         1105.7  1124.2  108.3 115.9 18.4   0.8    6.5    3.66/2.22   -146.9/-116.7
ss_hot_bcs     1559.3  1566.4  132.4 129.6 7.1    -0.0   6.2    3.72/-0.05  -76.5/-49.8
ff_hot_wcs     837.3   843.5   82.3  87.2  6.2    -5.4   7.3    1.68/1.16   -146.1/-132.4
============== ======= ======= ===== ===== ====== ====== ====== =========== ===============

Nominal DCD holds 40 ps at every crossing; -20.3 ps at ss_cold lies just
outside the 20 ps of the stretch row dcd_tt_20, which is judged at tt
only. Edges stay below 150 ps. The skew rows miss at the crossings as
they do at the corners: skew_rise at fs_hot_lowvdd and ff_hot_wcs,
skew_fall at fs_hot_lowvdd, sf_hot, ss_hot_bcs and ff_hot_wcs. The path
bench always misses the two delay rows, which the limits file records as
out of reach.

The comparator (bench/cmp.sp) made no wrong decision at five crossings,
and its worst decision came 378 ps (ff_cold), 383 ps (ff_hot_wcs),
698 ps (fs_hot_lowvdd), 447 ps (sf_hot) and 874 ps (ss_hot_bcs) after
TCLK rose, within the 900 ps of cmp_decide. At ss_cold the run failed:
the rising decisions came 869 to 874 ps after TCLK rose, and the falling
decisions were not found within half a period, that is more than
1016 ps after TCLK rose. The counter takes BIT when TCLK falls, so at
ss, -20 C and VDD 1.08 V the test mode would read late decisions; in the
sweep on commit 27f5860 the bits were right when taken at three quarters
of the period. The case is listed in signoff/pending under the key
crossings.

The divider (bench/div.sp) gave a ratio of 0.12477 to 0.12508 and a
deviation after OUT's edges of 1.39 to 1.77 % (3 % row); its SNS rise
took 82.5 ps (ff_cold), 103.0 ps (ff_hot_wcs), 120.7 ps (fs_hot_lowvdd),
134.5 ps (sf_hot), 110.9 ps (ss_cold) and 160.2 ps (ss_hot_bcs). On the
1 us power-up ramp, OUT rose no higher than 9.5 to 17.5 mV and B no
higher than 0.14 to 0.26 V at every crossing, with no false flip.

Power-up with MP2 favoured
--------------------------

``make powerup-mp2`` runs the 1 us power-up ramp at sf_cold and fs_hot
with MP2's threshold moved in B's favour by 6.75 mV (above three sigma
of the kit's threshold mismatch for its 5 um2, 6.04 mV), 50 mV and
150 mV, on the schematic, because the deck alters a schematic device.
On commit a72b0c7 OUT stayed at 12.6 mV or less at sf_cold and 8.7 mV or
less at fs_hot in every case (doc/design_review.rst, W3), where the
second cut reached 0.79 V at 150 mV.

Python model
------------

model/papshift_model.py composes the figures of each block at one corner
into OUT's delays and DCD and into the test-mode code. The bench ``model``
(bench/model/run.py) measures those figures at its corner in one deck a
block, simulates the whole path at the same corner, feeds the block
figures to the model and prints the model's figures beside the path's.
The model takes no figure from the path, so model_dcd compares a
composition of block figures with the transistors.

The delays add the parts of each edge between half-swing crossings (vdd/2
on DIN, D and DB, vddh/2 on A, B, Y, M and OUT)::

    t_rise = t(DIN+ to D+) + t(D+ to A-) + t(A- to B+) + t(B+ to Y+) + t(Y+ to M-) + t(M- to OUT+)
    t_fall = t(DIN- to DB+) + t(DB+ to B-) + t(B- to A+) + t(A+ to Y-) + t(Y- to M+) + t(M+ to OUT-)
    DCD    = t_fall - t_rise

A TCLK rising edge at time c reads a one when it falls in the sampled
span, with times taken from DIN's rising crossing::

    start = t_rise + d_r + Vos / s_r - a_r
    end   = D * T + t_fall + d_f - Vos / s_f - a_f
    code  = number of summed edges c_k with (c_k - start) mod T < end - start
    c_k   = c_0 + k * T_clk, plus the pause for every edge after it
    error = code - (D * T + DCD) * K / T

Here T is the 2 ns data period, D the input duty, d the divider's delay
from OUT at vddh/2 to SNS at vddh/16, Vos the comparator's offset (SNS
less VREF at which BIT turns to one), s SNS's slope at the crossing and a
the aperture, the time from TCLK rising to the instant at which an SNS
edge is still taken; r and f mark the rising and the falling edge. The
offset thus turns into a time shift through SNS's slope on each edge. The
counter sums the decisions of the K edges from the first TCLK rising edge
after TRST_N rises, and T_clk = T (1 + 1/K) steps the phase by one LSB of
T/K each decision, so an ideal window reads the floor or the ceiling of
OUT's high time in LSB. The model takes its phase c_0 from the sources of
bench/testmode.sp, without the bench drivers' delays.

The jitter figures are estimates, because ngspice has no periodic noise
analysis and its devices are silent in a transient. For each stage of the
driver, .noise gives the rms noise at the stage's output from 1 kHz to
100 GHz with its input held where the output sits at vddh/2, and the
estimate divides it by the slew of that node at vddh/2 in the driver deck.
The stages add in quadrature. The comparator's estimate divides the noise
of SNS against VRI by the slower SNS slope, with OUT held at vddh/2 from
a source, so it holds the noise of the divider, the reference network and
the comparator with TCLK low. The hold's keeper makes the whole driver bistable at DC,
so a source holds each stage's input, and for the hold it also holds M
where it sits until Y has crossed. A stage held at its switching point
keeps its highest gain for all time, so the figures are upper estimates.

Every deck includes signoff's header and netlist, so pap_ls and pap_drv
are extracted and pap_buf, pap_div and pap_cmp are on their schematics:

======================= ============ ================================ ========================== ====================

deck                    block        source                           load                       figures
======================= ============ ================================ ========================== ===========================
bench/path.sp           whole path   DIN through bench_drv            150 fF, pap_div, pap_cmp   delays, DCD, skews
bench/model/buf.sp      pap_buf      DIN through bench_drv            pap_ls, outputs open       DIN to D and DB
bench/model/ls.sp       pap_ls       pap_buf, DIN through bench_drv   pap_drv into 150 fF        pull-down, latch, kick
bench/model/drv.sp      pap_drv      pap_ls, D and DB from inverters  150 fF, pap_div, pap_cmp   stage delays, slews
                                     of the buffer's output size
bench/model/div.sp      pap_div      inverters of the driver's mid    pap_cmp in reset, 150 fF   delay to SNS, SNS slopes
                                     and last sizes, 2 ns square wave
bench/offset.sp         pap_cmp      ramp through 200 Ohm and pap_div BIT, 3 fF                  offset in 0.5 mV steps
bench/model/aperture.sp pap_cmp      the divider deck's source, one   BIT, 3 fF                  aperture of each edge
                                     edge a TCLK period
bench/model/noise.sp    pap_drv, SNS stage input held from a source   150 fF, pap_div, pap_cmp   rms noise at stage outputs
======================= ============ ================================ ========================== ===========================

The buffer, latch and driver decks run the path bench's stimulus and
measure on its third period. The block decks step at most 5 ps,
which moved the composed delays by less than 0.1 ps against 1 ps steps
in scratch runs at tt and ss_hot. The aperture comes from two runs at the
test mode's TCLK period, each edge one period after the last, first at
45 ps steps from -100 ps to 400 ps and then at 4 ps steps across the
first run's result. The edge's time is OUT's crossing plus the divider's
delay and the offset over the slope, because the kickback moves SNS when
an edge arrives during a decision. The bench took 71 to 84 s at each
corner on one core. It is meant for nominal devices, because under
mismatch each deck would draw its own devices and the blocks would no
longer be those of the path deck.

The figures below come from the model bench in the CI run of commit
0822bd4 (``bash .ci/run`` on a clean clone), nominal devices, pap_ls and
pap_drv extracted; ``signoff sim signoff/papshift.toml model --corner C
--samples 0`` on commit c38db44 gave the same delays. The model's columns come from the model fed by the
block decks, and the path column from bench/path.sp on the transistors:

======= ========== ========== ========= ======== ========= ============== =========== =============
corner  model rise model fall model DCD path DCD DCD error aperture       K = 64 code K = 1024 code
        (ps)       (ps)       (ps)      (ps)     (ps)      rise/fall (ps) 50 % / 40 % 50 % / 40 %
======= ========== ========== ========= ======== ========= ============== =========== =============
tt      996.2      993.8      -2.40     -2.43    0.03      124.2/133.4    32/25       507/404
sf_cold 1065.0     1061.2     -3.83     -3.85    0.01      154.4/168.7    31/25       502/400
ss_hot  1567.3     1574.4     7.07      7.76     -0.69     192.8/207.7    32/26       508/406
fs_hot  1134.5     1138.2     3.71      3.62     0.09      102.9/108.7    32/26       511/408
ff_hot  832.0      838.1      6.13      6.08     0.05      84.7/89.9      32/26       513/410
======= ========== ========== ========= ======== ========= ============== =========== =============

With DIN from the bench's sg13_lv inverter pair (2/4 um at its output),
model_dcd holds 5 ps at every corner, with 0.69 ps at ss_hot, where the
driver deck's inverters on D and DB give the driver a set 0.8 ps slower
than in the path. The comparator takes a falling SNS edge 5 to 15 ps later
after TCLK than a rising one, so the sampled span is that much shorter
than OUT's high time, and it dominates the K = 1024 code errors of -2.1 to
-8.0 LSB. At K = 64 the shift is under half an LSB, and over every phase
the code stays within 1.23 LSB of OUT's high time (ss_hot, 50 %).

In the same runs, the model reads the cases that the test mode cannot see
as follows (K = 64, 50 % input, 60 ps of DCD either way, over 256 phases of
the first summed edge):

=========== ========== ================ =========================
TCLK period DCD        code at the      codes over the phase
                       bench's phase
=========== ========== ================ =========================
1 ns        +60 ps     32               32 or 64
1 ns        -60 ps     32               0 or 32
3 ns        +60 ps     32               32 or 64
3 ns        -60 ps     32               0 or 32
=========== ========== ================ =========================

An odd number of nanoseconds takes two phases half a data period apart, so
a 50 % input reads 32 for most phases whatever its DCD, as review item R10
expects. With TCLK stopped for 1 ns after the 32nd decision of a K = 64
window at 50 %, the code reads 48 (tt), 44 (sf_cold), 16 (ss_hot), 38
(fs_hot) and 56 (ff_hot), up to 24 LSB from OUT's high time with VALID
high (review item V4). The jitter estimates come to 177 to 447 fs for the
driver's set edge and 190 to 489 fs for its reset edge, 72 to 161 fs at
the comparator input and 203 to 514 fs in all, the largest at ss_hot.

``make alias-run`` runs bench/alias.sp, the test mode with TCLK at 3 ns,
at tt on transistors (pap_ls and pap_drv extracted, the counter
co-simulated) and the model bench at tt, on commit c38db44 and again on
39f5ce3 with the gated counter, with the same codes:

===== ============================ ================ ===========
duty  OUT high time on transistors transistor code  model code
      (ps)
===== ============================ ================ ===========
0.5   997.8                        32               32
0.4   793.9                        32               32
0.3   568.5                        0                0
===== ============================ ================ ===========

The transistors read the same code for 50 % and 40 %, as the model
predicts. At 30 % OUT's high time is 29 ps shorter than the model's
597.6 ps, because a 600 ps input pulse comes out shorter than the 1 ns
pulses that the model's delays come from. The code still agrees, since
the model's sampled span ends 44 ps before the summed edge.

The model counts every decision as resolved. At a 1 ns TCLK period the
counter takes BIT 500 ps after TCLK rises, earlier than the comparator's
slowest decision (551 ps at tt in the CI run of 8b5a4e8), so the
transistor test mode can take late decisions there that the model does
not hold. The model also takes every delay from
1010 at 1 Gb/s, so the 40 % codes assume that an 800 ps pulse has the same
delays, and the shortest pulse that reaches OUT at ss_hot (Open risks)
is outside it.
doc/failures.md records what did not work while the bench was built.
=======
Counter
-------

The counter takes BIT into a latch that is transparent while TCLK is
high, so it holds the decision from TCLK's falling edge, half a cycle
after the comparator made it. Its sample count and its sum are each split
into two low bits and the rest. The kit's clock gate (sg13g2_lgcp_1)
clocks the low count bits and VALID on every edge of the window, the
upper count bits only on a carry out of the low bits, the low sum bits
only when the held decision is one, and the upper sum bits only on a
carry with a one. The gates' own latches take their enables while TCLK is
low, so the sum's gate retimes the held decision to the next rising edge
(R8). Two flip-flops behind a fifth gate synchronise TRST_N's rise and
then stop. The window counts the decisions of rising edges 2 to K + 1
after TRST_N rises, and VALID rises on edge K + 2, which is always a
carry into the upper count bits. The first cut clocked 18 flip-flops on
every edge and drew 503 uW on transistors while counting
(doc/attempts/power_*.md), and the gated counter draws less, but still
too much for the power row (Power above). Two reviews of the change are
in doc/design_review.rst (counter clock gating).

The routed counter leaks 0.9 uA at ff_hot, more than the idle row leaves
beside the IP, so pap_sw powers it only while EN is high: an sg13_lv
header 120/0.3 um, whose gate is EN's complement, and 1 pF of cap_cmim on
its rail VDDC. With EN low VDDC decays only through the counter's own
leakage, over tens of us at tt and ms at ss and -20 C, and the registers
keep their state meanwhile, so TRST_N must be low before EN rises
(doc/design_review.rst, P2). With TRST_N low the counter comes up reset
as VDDC rises, within 1 ns of EN.

``make flow`` (flow/run.sh) takes rtl/pap_counter.sv at K = 64 through the
kit's stock OpenROAD-flow-scripts on ihp-sg13g2 (flow/config.mk) into
build/flow/, in under a minute. Yosys reads the RTL with its own
SystemVerilog front end and maps it at typ_1p20V_25C; the flow repairs
with CORNERS = slow fast (slow_1p08V_125C and fast_1p32V_m40C from the
kit's libs.ref) and 50 ps setup and hold margins, on two threads (with
eight, global placement took over 20 s a step on a busy machine, and
under 1 s with two). The core is at 35 % utilisation with a placement
density of 0.60, the clock tree has clusters of 8 (the Liberty fanout
limit) and a buffer distance of 100 um, routing runs on tracks of
0.48 um by 0.42 um on Metal1 to Metal5 with a layer adjustment of 0.3,
and the fill has no decap cells. The kit marks its clock gate
dont_use, so the flow keeps the RTL's five instances and never sizes
them. flow/pap_counter.sdc holds these constraints:

============================= ============================ ===============================================
constraint                    value                        reason
============================= ============================ ===============================================
TCLK                          2.03125 ns, high 1.0 ns      two 1 Gb/s bits and one LSB; a high time of
                                                           1.0 ns covers a tester's TCLK of 49 % duty
derate                        0.95 early, 1.05 late        on every cell and net delay
BIT, max input delay          0.864 ns after TCLK rises    the comparator's worst decision, 863.9 ps at
                                                           ss_hot (cmp_decide, CI run of 8b5a4e8), used
                                                           at both corners (390.6 ps at ff_hot)
BIT, min input delay          0                            no decision moves BIT before TCLK rises
TRST_N                        false path                   asynchronous from the tester; release_sync takes
                                                           its rise, and no register counts before two TCLK
                                                           edges later
CODE, VALID                   false path                   read as static levels by a slow tester
============================= ============================ ===============================================

flow/sta.tcl times the routed layout (6_final.odb with the flow's
OpenRCX parasitics, 6_final.spef) in OpenROAD with one corner's Liberty
loaded at a time, the SDC above and propagated clocks; each worst slack
takes every check of its kind, the clock gates' among them. BIT reaches
its latch while the latch is open, so OpenSTA lets the path borrow into
the transparent phase and reports it at zero slack: at the slow corner it
borrows 0.38 ns of the 0.96 ns that the high phase allows, and the next
setup path, from the latch to the upper sum bits' gate, has 0.59 ns.
The flow's figures on the committed RTL (``make flow``, then
``signoff sim signoff/papshift.toml flow``):

======= ============ =========== ==============================
corner  setup (ns)   hold (ns)   note
======= ============ =========== ==============================
slow    0            0.275       BIT's latch borrows 0.38 ns
fast    0            0.116       the same latch path borrows
======= ============ =========== ==============================

The detailed router ends with no violation. The block has 88 cells with
no fill: 16 flip-flops, the BIT latch, 5 clock gates, 24 two-drive and
12 one-drive buffers (the clock trees under the five gated clocks and at
the root, three delay buffers among them, and the port buffers) and the
counting logic; they cover 1551 um2 of a 3320 um2 core.

tools/gate_spice.py writes the routed netlist on the kit's cell
subcircuits (build/flow/pap_counter.spice, pins of
bench/cosim/pap_counter_cosim.inc), with each net's routed wire
capacitance from 6_final.spef as one capacitor to VSS, and checks that
the cells' devices are the sg13_lv and antenna models that signoff's
header loads. bench/gates.sp runs it behind pap_sw with TCLK at
2.03125 ns, TRST_N released between two rising edges and BIT moving
0.84 ns after each rising edge through a 64-cycle pattern with 37 ones.
In the CI run of commit 0822bd4 it read CODE 37 with no wrong bit at tt
and drew 431 uW while counting and 156 nA with the clocks stopped and EN
high; ``signoff sim signoff/papshift.toml gates --corner ss_hot --samples
0`` on commit 39f5ce3 also read 37, at 337 uW. The power and idle benches
carry the same netlist behind pap_sw, fed from a supply of their own so
that the counter's share prints apart.

bench/counter_gates.sh runs the RTL's bench (tb/pap_counter_tb.sv, its
DUT without the K parameter under PAP_GATES, and the K = 64 check alone
in tb/pap_counter_gates_tb.sv) on the routed netlist with the kit's
Verilog cell models in Icarus: no failure and no unknown output. Icarus
ignores the models' specify blocks, so the cells switch with no delay.
tests/faults/sum_carry_without_bit.patch lets the upper sum bits take a
carry whenever the low bits read 3, without the decision; bench/counter.sh
on a patched copy gave 2765 failures, and none without it.

Open risks
----------

- At ss, -20 C and VDD 1.08 V the comparator's falling decisions come
  later than half a TCLK period (Crossings above).
- DCD with mismatch holds 40 ps by 2 to 4 ps at ss_hot and at ss with
  VDDH at 2.75 V on two draws of 16 samples (DCD with mismatch above).
- At ss_hot a 700 ps input pulse in a 2 ns square wave does not reach
  OUT, and an 800 ps one reaches it as 693 ps (``make transfer`` on
  commit 777dea8); the 40 % duty test point at 800 ps lies between, and
  2 Gb/s data does not pass (stretch row ddj_2g).
- The NOR SR latch of pap_cmp has no defined power-up state. It settled
  in every transient run so far, but nothing sets its direction.
- X takes 3.4 ns to fall and XB 5.2 ns to rise after EN rises at ss_hot
  (a scratch rerun of the CI path deck of ac0c47f with two more
  measures), so data is valid about 6 ns after EN, as the datasheet
  gives it.
- The comparator resolves 1 mV only while the VRI network matches the
  SNS network; pap_cmp and pap_div are not drawn yet, and their layout
  must draw the two networks alike.
- The counter's clock trees and its full-rate registers keep the power
  row above 3 mW (Power above); the row is pending with three attempts.
- The counter's gate-level bench runs with no cell delays, so it relies
  on Icarus ordering the clock tree's zero-delay events; a change of the
  tree's depth could show as a failure there that the layout lacks.
