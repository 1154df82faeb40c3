papshift at 2 Gb/s: data-dependent jitter on PRBS7
.include ../ip/papshift.sp
.include drivers.inc
.include stim/prbs7_2g.inc
.include cosim/pap_counter_cosim.inc
.model pap_counter_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pap_counter.vvp"] delay=10p

.param tclk=2.03125n

* SUPPLIES
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5
VDDBS vddbs 0 {vdd}
RVDDB vddbs vddb 0.5

* REFERENCE
VREFS vrefs 0 {vddh/16}
RREF vrefs vref 1k

* INPUTS
* PRBS7 from 20 ns to 88 ns
VEN ens 0 pwl(0 0 2n 0 2.03n {vdd})
VTCK tcks 0 pulse(0 {vdd} 4.5n 30p 30p 'tclk/2-30p' {tclk})
VRST rsts 0 pwl(0 0 10n 0 10.03n {vdd})
XDRD DINSRC din vddb 0 bench_drv
XDRE ens en vddb 0 bench_drv
XDRT tcks tclk vddb 0 bench_drv
XDRR rsts trst_n vddb 0 bench_drv

XDUT din en tclk vref out bit vdd vddh 0 papshift
CSEG out 0 150f
XCNT tclk trst_n bit code0 code1 code2 code3 code4 code5 code6 valid vddb 0 pap_counter_cosim

.tran 2p 100n
.save v(out) v(din) v(en)


* one run only, since batch mode would run the deck a second time and the vvp image runs once
.control
run
wrdata prbs2g.dat v(out)
quit
.endc
.end
