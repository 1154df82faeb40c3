# papshift datasheet

papshift drives one 150 fF segment of an optical modulator from 1 Gb/s NRZ core data in IHP SG13G2. Core logic at VDD (1.2 V) drives DIN, and OUT swings the full VDDH (2.5 V) through sg13_hv devices with no trim. A duty-cycle test mode slices OUT with a clocked comparator and sums the decisions in a counter, so a production tester reads OUT's high time as a static code at tester speed.

Nothing here is signed off: the sign-off command reports SIGNOFF OPEN while any row below is unmet, and only SIGNOFF PASS is signed off.

## Block diagram

```
          VDD                            VDDH
DIN ---> pap_buf --D/DB--> pap_ls --A/B/X--> pap_drv ---+---> OUT (150 fF segment)
EN  ---> (two matched      (hv latch,        (hold, mid  |
          lv paths)         cmim kick,        and last   |
                            reset detector)   hv stages) v
                          VREF ---> pap_cmp <--SNS-- pap_div (OUT/8)
                          TCLK ---> (double tail,
                                     SR latch)
                                        |
EN ---> pap_sw --VDDC--+               BIT
                       v                v
                 pap_counter (K = 64) <-+---- TCLK, TRST_N ---> CODE[6:0], VALID
```

| block | view | function |
|---|---|---|
| pap_buf | schematic | D and DB from DIN through two lv paths of equal composition; with EN low, D is low and DB high |
| pap_ls | drawn, extracted | cross-coupled hv latch with core-driven pull-downs and cap_cmim kick capacitors; its reset detector forces OUT low while EN is low or VDD is absent |
| pap_drv | drawn, extracted | a hold that sets on B and resets on A, then a mid stage and the last stage into the segment |
| pap_div | schematic | compensated rppd and cap_cmim divider, SNS = OUT/8 |
| pap_cmp | schematic | PMOS-input double-tail comparator of the StrongARM family with an SR latch; decides on TCLK rising |
| pap_sw | schematic | lv header that powers the counter only while EN is high, with 1 pF of cap_cmim on its rail |
| pap_counter | RTL, routed by the kit's OpenROAD flow | accumulate-and-dump counter over K = 64 samples, CODE and VALID held until TRST_N falls |

## Ports

| port | direction | domain | function |
|---|---|---|---|
| DIN | in | VDD | NRZ data, 1 Gb/s |
| EN | in | VDD | high enables the path and powers the counter; low holds OUT low |
| TCLK | in | VDD | test-mode sampling clock, 2.03125 ns with a high time of at least 1.0 ns; stopped outside the test mode |
| TRST_N | in | VDD | counter reset, low outside the test mode |
| VREF | in | analog | slicing level VDDH/16 from the tester, through about 1 kOhm |
| OUT | out | VDDH | segment drive, 150 fF |
| BIT | out | VDD | the comparator's decision, for debug |
| CODE[6:0] | out | VDD | OUT's high time in steps of 31.25 ps, static after VALID |
| VALID | out | VDD | high from the end of the window until TRST_N falls |
| VDD, VDDH, VSS | supply | | core, output and common ground |

## Operating range

| quantity | range |
|---|---|
| VDD | 1.08 to 1.32 V |
| VDDH | 2.25 to 2.75 V |
| temperature | -20 to 85 C |
| data rate | 1 Gb/s NRZ; pulses shorter than about 774 ps do not reach OUT at ss_hot |
| load | 150 fF segment plus the on-chip sampler |

The corners are tt (1.2 V, 2.5 V, 25 C), sf_cold (1.08 V, 2.75 V, -20 C), ss_hot (1.08 V, 2.25 V, 85 C), fs_hot (1.32 V, 2.25 V, 85 C) and ff_hot (1.32 V, 2.75 V, 85 C), with the kit's resistor, capacitor and bipolar corners as signoff/papshift.limits.toml gives them.

## Characteristics

RESULTS_TABLE

## Main curves

![DCD at each corner with mismatch](dcd.png)

![Test-mode code against input duty](codes.png)

![PRBS7 eye at OUT](eye.png)

![pap_ls layout](pap_ls.png)

![pap_drv layout](pap_drv.png)

## Delay

DELAY_SECTION

## Test mode

In the test mode DIN carries a 2 ns square wave and TCLK runs 1/64 of a data period slower, at 2.03125 ns, so that 64 decisions walk once through OUT's waveform. The comparator slices SNS = OUT/8 against VREF = VDDH/16 at each rising edge of TCLK, the counter takes the decision on the falling edge and sums 64 of them, and CODE is OUT's high time in steps of 31.25 ps (one LSB). A 50 % input reads 32 and a 40 % input about 26 when OUT's edges are matched.

TEST_MODE_FIGURES

### Tester procedure

1. Power up with EN and TRST_N low and TCLK stopped. VDDH may come first: with VDD absent OUT stays below 0.1 V on a 1 us or 100 us ramp of VDDH to 2.75 V. Then bring up VDD, and apply VREF = VDDH/16.
2. Raise EN. OUT follows DIN about 6 ns later (the reset detector releases at ss_hot after 5.2 ns), and the counter's supply switch closes at the same time. Wait 10 ns.
3. Apply the 50 % input (a 2 ns square wave at DIN) and start TCLK at 2.03125 ns, with a high time of at least 1.0 ns.
4. Raise TRST_N. Keep TCLK running without a pause until VALID rises, which is on the 66th rising edge of TCLK after TRST_N rises (134 ns). A pause of TCLK inside the window gives a wrong code with VALID high.
5. Read CODE. It is static until TRST_N falls, so the tester may read it at any speed, and TCLK may stop.
6. Lower TRST_N, apply the 40 % input (800 ps high in 2 ns), and repeat steps 3 to 5.
7. Accept the die only when both codes lie in their windows:

| input | OUT high time | window | reasons for the width |
|---|---|---|---|
| 50 % | 1000 ps plus DCD | 29 to 35 | DCD of plus or minus 40 ps (1.28 LSB) and the code error row's plus or minus 2 LSB, which holds the comparator's offset, its aperture and the counter's quantisation |
| 40 % | 800 ps plus DCD | 23 to 28 | the same, around 25.6 |

The two windows pass every die that meets the DCD row. Because the code error may take up to 2 LSB of the window, a die is rejected for certain only when its DCD exceeds about 165 ps. The 40 % point is what catches an aliased TCLK (below).

From EN to the first valid code takes about 150 ns, and both points about 300 ns plus the tester's settling of DIN.

### Blind spots

- A TCLK at a submultiple of the toggle rate aliases. An even number of ns samples one phase and reads 0 or 64. An odd number samples two phases half a period apart and reads 32 for a 50 % input whatever the DCD. ALIAS_FIGURES
- A pause of TCLK inside a window restarts the phase walk at an arbitrary point, so the code is wrong with VALID high. PAUSE_FIGURES
- At ss, -20 C and VDD 1.08 V (outside the five signed corners, inside the range), the comparator's falling decisions come later than half a TCLK period, which this procedure does not screen.

## Power

POWER_SECTION
