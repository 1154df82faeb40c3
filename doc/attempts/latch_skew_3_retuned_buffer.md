# Latch skew attempt 3: a middle latch with the buffer retuned

The latch and buffer of kick attempt 3 (doc/attempts/kick_3_retuned_buffer.md: MN 36 um, MP 7.3/0.62 um, 50 fF capacitors, the gate at 2.5/4.8 um), run as in attempt 1, read -18.4 ps at tt, -17.6 at sf_cold, -37.0 at ss_hot, -30.5 at fs_hot and -16.8 at ff_hot. Retuning the buffer's gate for equal D and DB crossings did not move the latch's own difference. Where it comes from was not isolated in these runs. The whole path's DCD, which the binding row holds, is centred with XHN2 instead, and the row stays pending.
