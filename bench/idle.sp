papshift idle: enable low, clocks stopped, current from both supplies
.include ../ip/papshift.sp
.include drivers.inc
.include ../build/flow/pap_counter.spice
.include ../ip/pap_sw.sp

* SUPPLIES
* both ramp up at the start, so the state comes from a transient and not an operating point
VDDS vdds 0 pwl(0 0 100n {vdd})
RVDD vdds vdd 0.5
VDDHS vddhs 0 pwl(0 0 100n {vddh})
RVDDH vddhs vddh 0.5
VDDB vddb 0 pwl(0 0 100n {vdd})
VDDCS vddcs 0 pwl(0 0 100n {vdd})
RVDDC vddcs vddc 0.5

* REFERENCE
VREFS vrefs 0 pwl(0 0 100n {vddh/16})
RREF vrefs vref 1k

* INPUTS, ALL LOW
VLOW lows 0 0
XDRD lows din vddb 0 bench_drv
XDRE lows en vddb 0 bench_drv
XDRT lows tclk vddb 0 bench_drv
XDRR lows trst_n vddb 0 bench_drv

XDUT din en tclk vref out bit vdd vddh 0 papshift
CSEG out 0 150f
XSW en vddc counter_vdd 0 pap_sw
XCNT tclk trst_n bit code0 code1 code2 code3 code4 code5 code6 valid counter_vdd 0 pap_counter

.tran 100p 1.5u

.meas tran i_vdd avg i(VDDS) from=1u to=1.5u
.meas tran i_vddh avg i(VDDHS) from=1u to=1.5u
.meas tran i_counter avg i(VDDCS) from=1u to=1.5u
.meas tran vdd_ua param='-i_vdd*1e6'
.meas tran vddh_ua param='-i_vddh*1e6'
.meas tran counter_ua param='-i_counter*1e6'
.meas tran current_ua param='-(i_vdd+i_vddh+i_counter)*1e6'
.meas tran out_v avg v(out) from=1u to=1.5u

* D AND DB STAY COMPLEMENTARY WITH EN LOW
.meas tran d_v avg v(xdut.d) from=1u to=1.5u
.meas tran db_v avg v(xdut.db) from=1u to=1.5u
.end
