papshift test mode: K = 64 code against the OUT high time, counter co-simulated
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

.tran 2p 150n

* OUT HIGH TIME
* mean of three periods spread over the window
.meas tran th1 trig v(out) val='vddh/2' rise=10 targ v(out) val='vddh/2' fall=10
.meas tran th2 trig v(out) val='vddh/2' rise=35 targ v(out) val='vddh/2' fall=35
.meas tran th3 trig v(out) val='vddh/2' rise=60 targ v(out) val='vddh/2' fall=60
.meas tran high_ps param='(th1+th2+th3)/3*1e12'

* CODE
.meas tran valid_v find v(valid) at=148n
.meas tran b0 find v(code0) at=148n
.meas tran b1 find v(code1) at=148n
.meas tran b2 find v(code2) at=148n
.meas tran b3 find v(code3) at=148n
.meas tran b4 find v(code4) at=148n
.meas tran b5 find v(code5) at=148n
.meas tran b6 find v(code6) at=148n
.meas tran code param='(b0+2*b1+4*b2+8*b3+16*b4+32*b5+64*b6)/vdd'
.meas tran valid param='valid_v/vdd'

* a code that is not yet valid counts as a gross error
.meas tran code_error_lsb param='code-(th1+th2+th3)/3/lsb+100*(1-valid)'
.end
