# Kick attempt 2: lighter pull-downs and loads with larger kick capacitors

## What changed
Lighter pull-downs couple less of the opposite edge onto the rising node, so a given kick capacitor nets more. Three sizes were run on commit 2fcaba9 with `signoff sim signoff/papshift.toml path --corner C --samples 0 --schematic` (and `--samples 16` for the dcd row), with only pap_ls's sizes changed.

| MN1, MN2 | MP1, MP2 | CA, CB side | kicks, tt / ss_hot (mV) | lowest kick, five corners (mV) | supplies at tt (mW) | DCD at ss_hot, 16 samples (ps) |
|---|---|---|---|---|---|---|
| 28 um, 14 gates | 6.5/0.62 um | 5.0 um | 112.8 and 151.4 / 179.5 and 225.3 | not run | 2.520 | -54.4 to 46.0 (sf_cold -49.8 to 14.5) |
| 32 um, 16 gates | 6.5/0.62 um | 5.0 um | 79.2 and 115.2 / 153.1 and 198.9 | -2.9 (kick_b, ff_hot) | 2.549 | -41.5 to 47.9 |
| 14 um, 8 gates, hold re-sized | 2.85/0.62 um | 3.4 um | 132 and 136 / 171 and 175 | 84 (ff_hot) | 2.303 | -114 to 129 (sf_cold -46 to 51) |

The last row also re-sized the hold in pap_drv (B's inverter 6/3 um, XHN1 2.5 um, XHN2 11.5 um, XPM 13.4 um) and ran behind the four-stage buffer of commit 4072670. It never passed a 500 ps pulse to OUT except at ff_hot.

## Why it falls short
Power and the kick improve, but the dcd row misses at ss_hot, and at sf_cold for the lightest latch. At ss_hot the hv NMOS gives about 21 uA/um with its gate at VDD against 70 uA/um for the hv PMOS, so the pull-down barely outweighs its load and the flip's time rests on the difference of two currents. A load with less gate area then moves DCD by more for the same threshold mismatch.
