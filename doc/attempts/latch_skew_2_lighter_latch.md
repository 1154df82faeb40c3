# Latch skew attempt 2: lighter pull-downs and loads

The latch of kick attempt 2 with MN 28 um, MP 6.5/0.62 um and 37.5 fF capacitors (doc/attempts/kick_2_lighter_latch.md), run as in attempt 1, read -17.7 ps at tt, -20.1 at sf_cold, -45.5 at ss_hot, -28.4 at fs_hot and -16.6 at ff_hot. A lighter pull-down against a lighter load lengthens both rising edges, and the difference between the halves grows with them.
