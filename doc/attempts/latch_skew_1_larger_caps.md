# Latch skew attempt 1: larger kick capacitors

The latch of kick attempt 1 (doc/attempts/kick_1_larger_caps.md, CA and CB at about 45 fF on the landed MN and MP), run on the latch's own bench (`signoff sim signoff/pap_ls.toml ls --corner C --schematic` on commit 6923136 with the capacitor sides changed), read DB rising to A rising less D rising to B rising of -13.5 ps at tt, -14.3 at sf_cold, -28.5 at ss_hot, -22.0 at fs_hot and -13.1 at ff_hot, against -11.3, -10.9, -29.0, -18.3 and -10.7 ps for the 16 fF latch behind the same buffer (extracted pap_ls, same bench). A larger kick lifts both rising nodes alike, so it leaves the difference between the halves where it was.
