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
pull-down sees VDD on an hv gate. At ss_hot the hv NMOS gives 25 uA/um with
its gate at VDD against 212 uA/um at full VDDH, and the hv PMOS gives
86 uA/um. The last stage needs 40 um of PMOS and 20 um of NMOS for 20-80 %
edges near 130 ps into 150 fF plus the sampler at ss_hot, which is about
100 fF of gate. Rebuilt from these figures, the split at ss_hot is:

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
plus the sampler), nominal devices. The first three attempts used a scratch
copy of the path bench with the sampler replaced by its load (17.5 fF and
64 kOhm), run directly with ngspice at the corner's models. The last row is
the committed netlist under ``signoff sim signoff/papshift.toml path``.

================================ ========= ======= ======= ======= ==========
attempt                          corner    rise    fall    DCD     edges
                                           (ps)    (ps)    (ps)    (ps)
================================ ========= ======= ======= ======= ==========
1. plan sizes, 4-stage buffer,   tt        1019    644     -375    104 / 89
   MN 16 um, MP 2 um, CA 30 fF   sf_cold   1151    917     -234    83 / 83
                                 ss_hot    OUT did not toggle
2. 2-stage buffer, MN 32 um,     tt        731     714     -17     96 / 109
   MP 4 um, CA 24 fF             sf_cold   877     955     +78     77 / 91
                                 ss_hot    1090    1186    +96     139 / 154
3. split pre-drivers from B,     tt        658     758     +100    95 / 183
   MN 24 um, MP 4 um             ss_hot    923     1284    +361    160 / 248
4. committed: attempt 2 with a   tt        685     681     -4      87 / 98
   low-threshold first stage     sf_cold   801     871     +70     68 / 81
   and a 20 um last NMOS         ss_hot    1011    1141    +130    127 / 139
                                 fs_hot    755     688     -67     114 / 124
                                 ff_hot    570     527     -43     79 / 92
================================ ========= ======= ======= ======= ==========

The split pre-drivers of attempt 3 were built as the plan describes them
only in part: both pre-drivers take B, and each was skewed toward fast
turn-off. That removed the last stage's crowbar, but each pre-driver now
carries one of the last stage's gates at a weaker drive, and the falling
edge lost 300 ps at ss_hot. A pre-driver started by the falling latch node
at each edge needs both edges of each last-stage gate to come from a falling
node. A falls fast only at OUT's rising edge and B only at its falling edge,
so each gate's other edge comes from a slow rising node, and the stage then
fights its own last stage in a ratio. We have not found a static arrangement
that avoids this, and the first cut keeps the two-stage driver.

The latch's rise less fall moves by 200 ps across the corners (the dcd row's
figure runs from -67 ps at fs_hot to +130 ps at ss_hot). It follows the
ratio of MP2's current to MN2's, as the review of the plan predicted, and it
is the largest open item after the delay.

D and DB alignment
------------------

The transmission gate in the DB path and the weak cross-coupled pair hold D
against DB to 2 to 12 ps on the rising edge and 8 to 19 ps on the falling
edge (skew_rise and skew_fall of the path bench). The falling edge misses
the 5 ps row at every corner, because the NAND's pull-up drives DB through
the gate faster than its series pull-down drives D through the inverter.
