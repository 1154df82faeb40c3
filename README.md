# papshift

papshift is a level-shifting segment driver for an optical transmitter in IHP SG13G2. It takes 1 Gb/s NRZ data from sg13_lv core logic at VDD (1.2 V) and drives one 150 fF modulator segment with a full VDDH (2.5 V) swing through sg13_hv devices. A duty-cycle test mode slices OUT with a clocked comparator and sums the decisions in a counter, so a slow production tester reads OUT's high time as a static code.

The path does its job at every corner (no bit errors on PRBS7 at 1 Gb/s), with the latch pap_ls and the driver pap_drv drawn in KLayout and extracted, so that every row of the path runs on their extracted netlists. It is slower than the specification's 450 ps, which the limits file records as out of reach, and some rows still miss (power, the kick's direction, the isolated 500 ps pulse at four corners); signoff/pending lists each with its figures. Nothing here is signed off: only a `signoff` verdict of SIGNOFF PASS is.

The datasheet for integrators, with the tester procedure and the test mode's blind spots, is doc/datasheet.md.

## Block diagram

```
          VDD                            VDDH
DIN ---> pap_buf --D/DB--> pap_ls --A/B--> pap_drv ---+---> OUT (150 fF segment)
EN  ---> (two matched      (hv latch,       (hold set  |
          lv paths)         cmim kick,       by B, reset
                            reset)           by A, two hv stages)
                                                       v
                          VREF ---> pap_cmp <--SNS-- pap_div
                          TCLK ---> (double tail,    (rppd, cmim, OUT/8)
                                     SR latch)
                                        |
                                       BIT ---> pap_counter (K = 64, on VDDC) ---> CODE[6:0], VALID
                          EN ---> pap_sw ---> VDDC
```

| block | file | devices | function |
|---|---|---|---|
| pap_buf | ip/pap_buf.sp | sg13_lv | one NAND2 of DIN and EN shared by two paths of three stages: a transmission gate and an inverter to D, two inverters to DB; weak pairs between the final inverters' inputs and between D and DB. With EN low, D is low and DB high |
| pap_ls | ip/pap_ls.sp, layout/pap_ls.py | sg13_hv, cap_cmim | cross-coupled latch with core-driven pull-downs, kick capacitors CA (DB to A) and CB (D to B), reset detector that forces B low and A high when EN is low or VDD is absent |
| pap_drv | ip/pap_drv.sp, layout/pap_drv.py | sg13_hv | a hold (C-element on A and B's complement) that sets OUT when B rises, resets it when A rises and keeps it in between, reset by X; a mid stage and the last stage |
| pap_div | ip/pap_div.sp | rppd, cap_cmim | compensated divider, SNS = OUT/8 |
| pap_cmp | ip/pap_cmp.sp | sg13_lv, rppd, cap_cmim | PMOS-input double-tail comparator of the StrongARM family with a NOR SR latch, VREF network matched to SNS |
| pap_sw | ip/pap_sw.sp | sg13_lv, cap_cmim | header that powers the counter only while EN is high, with 1 pF on the counter's rail |
| pap_counter | rtl/pap_counter.sv, flow/ | SystemVerilog, the kit's standard cells | accumulate-and-dump counter, BIT taken on TCLK's falling edge, counts and sum clocked through the kit's clock gates, CODE and VALID held until TRST_N falls; routed by the kit's stock OpenROAD flow |
| papshift | ip/papshift.sp | | top level that the benches include |

## Ports

| port | direction | domain | function |
|---|---|---|---|
| DIN | in | VDD | NRZ data |
| EN | in | VDD | high enables the path, low forces OUT low |
| TCLK | in | VDD | sampling clock, 2.03125 ns in the test mode, stopped otherwise |
| TRST_N | in | VDD | counter reset, low outside the test mode |
| VREF | in | analog | slicing level, VDDH/16, through 1 kOhm |
| OUT | out | VDDH | segment drive |
| BIT | out | VDD | comparator decision |
| CODE[6:0], VALID | out | VDD | OUT's high time in steps of 31.25 ps, and its static flag |
| VDD, VDDH, VSS | supply | | core, output and common ground |

## Results

The figures below come from one CI run: `bash .ci/run` on a clean clone of commit 777dea8 with an empty HOME, 2396 s on 8 cores (a path run on other seeds shared the machine for part of it), with `signoff run` on signoff/pap_drv.toml (SIGNOFF PASS), signoff/pap_ls.toml (SIGNOFF OPEN, latch_skew) and signoff/papshift.toml (SIGNOFF OPEN: 35 of 43 items met, every miss under a row of signoff/pending, and the three planted faults caught). Nothing is signed off while a row is open.

Every row of the papshift table simulates pap_ls and pap_drv extracted from their drawn layouts (build/layout/, made by layout/pap_ls.py and layout/pap_drv.py) and pap_buf, pap_div, pap_cmp and pap_sw from their schematics with estimated wire loads; signoff labels these rows "schematic" because the top level is a netlist. The power and idle rows carry the counter's routed netlist on transistors; model_dcd and dcd_model come from the Python model against the transistors, both with DIN from the bench's sg13_lv inverter pair (2/4 um at its output), and the flow rows from the routed counter in OpenSTA. A row without a sample count uses nominal devices; dcd, dcd_ss_vddh_max (ss with VDDH at 2.75 V, at 85 C and -20 C) and cmp_offset give mean minus and plus three sigma of 16 fixed-seed mismatch samples, and powerup_mismatch the spread of 8 samples. `python3 tools/results_table.py build/signoff/papshift/spec/values.csv` generated the table from that run's values. signoff/pending gives the reason for every unmet row, and doc/datasheet.md gives the figures with their views and the tester procedure.

| row | limit | tt | sf_cold | ss_hot | fs_hot | ff_hot |
|---|---|---|---|---|---|---|
| delay_rise | <= 450 ps | 961 | 961.9 | 1486 | 1129 | 815.5 |
| delay_fall | <= 450 ps | 950.2 | 949.9 | 1489 | 1117 | 805.1 |
| rise_time | <= 150 ps | 91.06 | 70.48 | 134.2 | 120.6 | 81.28 |
| fall_time | <= 150 ps | 90.91 | 76.58 | 130.9 | 114.2 | 85.95 |
| dcd | >= -40 and <= 40 ps | -26.24 to 7.033 (3 sigma) | -32.89 to 11.17 (3 sigma) | -26.61 to 37.93 (3 sigma) | -28.17 to 7.34 (3 sigma) | -23.86 to 4.682 (3 sigma) |
| code_error (duty=0.4) | >= -2 and <= 2 LSB | -1.247 | -1.261 | -1.163 | -0.3497 | -0.2837 |
| code_error (duty=0.5) | >= -2 and <= 2 LSB | -0.7597 | -0.7385 | -0.1202 | 0.3458 | 0.284 |
| power | <= 3 mW | 3.332 |  |  |  |  |
| idle_current | <= 1 uA |  |  |  |  | 0.2854 |
| powerup_hold (ramp=100u) | <= 0.1 V | 0.001229 | 0.001465 | 0.0005034 | 0.0002643 | 0.0002641 |
| powerup_hold (ramp=1u) | <= 0.1 V | 0.0108 | 0.01141 | 0.01295 | 0.01013 | 0.01201 |
| job_tt | <= 0 bits | 0 |  |  |  |  |
| job | <= 0 bits | 0 | 0 | 0 | 0 | 0 |
| model_dcd | >= -5 and <= 5 ps | -0.1503 | -0.1382 | -2.526 | -0.6509 | -0.05148 |
| counter_bench | <= 0 | 0 |  |  |  |  |
| counter_reset | <= 0 | 0 |  |  |  |  |
| clock_period | <= 2.03125 ns | 2.031 |  |  |  |  |
| setup_slack_slow | >= 0 ns | 0 |  |  |  |  |
| setup_slack_fast | >= 0 ns | 0 |  |  |  |  |
| hold_slack_slow | >= 0 ns | 0.2747 |  |  |  |  |
| hold_slack_fast | >= 0 ns | 0.1163 |  |  |  |  |
| route_violations | <= 0 | 0 |  |  |  |  |
| ddj_2g (stretch) | <= 25 ps |  |  |  |  |  |
| dcd_tt_20 (stretch) | >= -20 and <= 20 ps | -10.71 |  |  |  |  |
| dcd_ss_vddh_max (temp=-20 vddh=2.75) | >= -40 and <= 40 ps |  |  | -37.07 to 9.967 (3 sigma) |  |  |
| dcd_ss_vddh_max (temp=85 vddh=2.75) | >= -40 and <= 40 ps |  |  | -36.67 to 25.68 (3 sigma) |  |  |
| skew_rise | >= -5 and <= 5 ps | 0.824 | 0.07325 | -0.9196 | -2.629 | -0.5184 |
| skew_fall | >= -5 and <= 5 ps | -2.085 | -2.698 | -2.247 | 3.302 | 0.4496 |
| buf_edge_rise | >= -10 and <= 10 ps | 5.904 | 6.552 | 7.622 | 6.864 | 6.63 |
| buf_edge_fall | >= -10 and <= 10 ps | 4.253 | 4.479 | 5.701 | 4.881 | 3.913 |
| kick_b | >= 0 mV | -197.2 | -134.8 | -102.8 | -282.5 | -291.4 |
| kick_a | >= 0 mV | -178.8 | -118.5 | -73.13 | -255.3 | -268.7 |
| pulse_loss | >= -50 and <= 50 ps | 90.12 | 81.12 | 503 | 500.8 | 45.88 |
| power_ip | <= 2.4 mW | 2.927 |  |  |  |  |
| powerup_mismatch (ramp=1u) | <= 0.1 V |  | 0.0113 to 0.01233 (8 samples) |  | 0.009152 to 0.01046 (8 samples) |  |
| code_hold | <= 0 | 0 |  |  |  |  |
| cmp_errors | <= 0 | 0 | 0 | 0 | 0 | 0 |
| cmp_decide | <= 900 ps | 550.8 | 704.5 | 863.9 | 463.3 | 390.6 |
| cmp_offset | >= -6 and <= 6 mV | -5.884 to 6.009 (3 sigma) | -5.005 to 5.443 (3 sigma) | -4.637 to 5.825 (3 sigma) | -6.467 to 8.28 (3 sigma) | -8.688 to 9 (3 sigma) |
| div_flat | <= 3 % | 0.02985 | 1.825 | 1.711 | 1.612 | 1.574 |
| rules_lub_ls | <= 0 | 0 |  |  |  |  |
| rules_space_ls | <= 0 | 0 |  |  |  |  |
| rules_lub_drv | <= 0 | 0 |  |  |  |  |
| rules_space_drv | <= 0 | 0 |  |  |  |  |
| dcd_model | >= -40 and <= 40 ps | -10.87 | -12.11 | 0.5714 | -12.53 | -10.5 |
| gate_code | <= 0 | 0 |  |  |  |  |
| gate_bench | <= 0 | 0 |  |  |  |  |
| gate_reset | <= 0 | 0 |  |  |  |  |

## Tools

The project needs these tools on PATH: `signoff` (the sign-off command, which runs the benches at every corner, extracts and checks the drawn blocks, and judges each figure), ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, OpenROAD and Yosys with OpenROAD-flow-scripts under FLOW_HOME (/opt/orfs/flow by default) and GNU time, which the flow calls, Icarus Verilog 13 (ngspice's d_cosim loads its runtime, which refuses images of another release), a Python with the klayout module for the layout scripts (PYTHON_EXE, /opt/eda/bin/python3 by default), Python 3 with NumPy and pytest, and GNU make. Only a `signoff` verdict of SIGNOFF PASS is signed off.

tools/datasheet_plots.py draws the datasheet's DCD, test-mode code and eye plots (doc/dcd.png, codes.png and eye.png) from the records of one signoff run, and needs matplotlib.

## Use

Two commands do all the set-up on a fresh machine.

- `make sim` builds the counter's co-simulation image and runs the whole circuit at typical (`whole` bench), printing its figures.
- `make test` runs the unit tests of the project's own measurements, builds the layouts, then runs `signoff run` on each configuration in signoff/ (pap_drv and pap_ls alone, then the whole of papshift with both extracted).

Design runs outside CI:

- `make layout` builds build/layout/pap_ls.gds and pap_drv.gds from their scripts; `make layout-pictures` remakes doc/pap_ls.png and doc/pap_drv.png.
- `make crossings` runs the path bench and the shortest bench of the reset, the comparator and the divider at six crossings of process, supplies, temperature and passives (bench/crossings.toml), and lists any run that failed.
- `make powerup-mp2` runs the 1 us power-up ramp with MP2's threshold moved in B's favour at sf_cold and fs_hot.
- `make alias-run` runs the test mode at a 3 ns TCLK period on transistors at tt and the model bench at tt, and writes both codes to build/alias/codes.md.
- `make transfer` sweeps OUT's high time against DIN's in a 2 ns square wave at every corner (bench/transfer.sp), runs the 40 % point with 16 mismatch samples, and fits each die's OUT high time against the DCD of the same sample in a finished signoff run (RUN), which sets the tester's windows (build/transfer/sweep.md, doc/transfer.png).
- `make fo4` repeats the FO4 measurement at ss_hot and sf_cold; `make counter` runs the counter's Icarus bench alone.
- `make datasheet-plots` redraws doc/dcd.png, codes.png and eye.png from a finished run (RUN, build/signoff/papshift by default).

`bash .ci/run` is what CI runs.

## Layout of the repository

| folder | contents |
|---|---|
| ip/ | the analog blocks, one subcircuit a file |
| layout/ | one KLayout script a drawn block, the kit's PCell helpers and the picture script |
| rtl/, tb/ | the counter and its self-checking bench |
| bench/ | ngspice decks, the co-simulation wrapper, the PRBS stimulus (generated by tools/prbs.py), the crossings configuration, the Python post-processing and the model bench (bench/model/) |
| model/ | the Python model of the path and the test mode |
| flow/ | the counter's OpenROAD-flow-scripts configuration, its SDC and the script that runs the flow and times the routed counter one corner at a time |
| signoff/ | the configurations, the locked limits they include, and the pending list |
| tools/ | the PRBS generator, the own layout rules script (LU.b and wide-metal spacing), the results table generator, the table of the 3 ns TCLK run, the transfer sweep's fit and the datasheet plots |
| doc/ | the datasheet (doc/datasheet.md), design notes, the design review table, the failures met, the records of attempts on unmet rows (doc/attempts/) and the layout pictures |
| tests/ | unit tests of the measurements, the model and the rules script, with their cases, and the planted faults |
