.include ../ip/papshift.sp
.include drivers.inc
.include cosim/pap_counter_cosim.inc
.model pap_counter_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pap_counter.vvp"] delay=10p

.param tbit=2n
.param tclk=2.03125n
.param lsb='tbit/64'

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
* 2 ns square wave of the given duty, sampling clock one LSB slower
VEN ens 0 pwl(0 0 1n 0 1.03n {vdd})
VDIN dins 0 pulse(0 {vdd} 4n 30p 30p 'duty*tbit-30p' {tbit})
VTCK tcks 0 pulse(0 {vdd} 4.5n 30p 30p 'tclk/2-30p' {tclk})
VRST rsts 0 pwl(0 0 10n 0 10.03n {vdd})
XDRD dins din vddb 0 bench_drv
XDRE ens en vddb 0 bench_drv
XDRT tcks tclk vddb 0 bench_drv
XDRR rsts trst_n vddb 0 bench_drv

XDUT din en tclk vref out bit vdd vddh 0 papshift
CSEG out 0 150f
XCNT tclk trst_n bit code0 code1 code2 code3 code4 code5 code6 valid vddb 0 pap_counter_cosim

