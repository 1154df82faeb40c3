# pap_counter: the duty-cycle test mode's counter, timed at the sampling clock TCLK
set clk_period 2.03125

# CLOCK
# the test mode's sampling clock: two 1 Gb/s bits and one LSB of 31.25 ps
# The high time is 1.0 ns, not half the period, so that a tester's TCLK of
# 49 % duty still meets BIT's capture at the falling edge.
create_clock -name TCLK -period $clk_period -waveform {0 1.0} [get_ports TCLK]

# DERATE
# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# the inputs come from the comparator's SR latch and the tester's lv logic, the outputs go to test pads' buffers
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# BIT
# the comparator decides 863.9 ps after TCLK rises at worst (cmp_decide at ss_hot, CI run of commit 8b5a4e8)
set_input_delay -clock TCLK -max 0.864 [get_ports BIT]
# and no decision moves BIT before TCLK rises, because the SR latch holds BIT while the comparator resets
set_input_delay -clock TCLK -min 0 [get_ports BIT]

# TRST_N
# the delay only gives TRST_N's paths a start for the exception below
set_input_delay -clock TCLK 0 [get_ports TRST_N]
# asynchronous from the tester: release_sync takes its rise, and no register counts before two TCLK edges later
set_false_path -from [get_ports TRST_N]

# CODE AND VALID
# the delay only gives the outputs' paths an end for the exception below
set_output_delay -clock TCLK 0 [get_ports {CODE[*] VALID}]
# a slow tester reads CODE and VALID as static levels, microseconds after VALID rises
set_false_path -to [get_ports {CODE[*] VALID}]
