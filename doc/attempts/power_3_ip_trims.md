# Power attempt 3: trims of the IP around the counter

## What changed
With the counter at its lowest (attempt 2), three trims of the IP were tried in scratch reruns of the CI power and path decks of commit 8b5a4e8, with the sizes scaled in the extracted netlists where a block is drawn:

| trim | IP power at tt (mW) | effect at ss_hot, nominal devices |
|---|---|---|
| none | 2.948 | DCD 7.8 ps, OUT rise 134.1 ps |
| driver's mid and last stages at 0.9 of their width | 2.904 | DCD 5.4 ps, OUT rise 145.5 ps |
| buffer's first three stages at 0.7 of their width | about 2.91 | DCD 10.0 ps, skew_fall 13.7 ps |
| divider's resistors doubled and capacitors halved, reference network to match | 2.908 | not trimmed again |
| all three | 2.823 | with the driver and buffer trims only: DCD 7.6 ps, OUT rise 145.5 ps |

The power figures average 16 TCLK periods of the power deck at tt; the ss_hot figures come from the path deck.

## Why it falls short
All three trims together save 125 uW, and the counter adds about 440 uW, so the total stays near 3.26 mW. Each trim also spends margin that a row needs: the buffer trim moves DCD at ss_hot by 2.3 ps, which takes the three-sigma bound (39.7 ps in the CI run of 8b5a4e8) past 40 ps, and the driver trim leaves OUT's rise 4.5 ps inside 150 ps. None was kept. Most of the IP's power is the latch's contention and the charging of its nodes and the driver's gates at VDDH (doc/design_notes.rst, Power), so the row needs a latch with less contention, which is a new cut of pap_ls.
