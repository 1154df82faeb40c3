papshift power: test mode on and 1010 at 1 Gb/s
.include ../ip/papshift.sp
.include drivers.inc
.include ../build/flow/pap_counter.spice
.include ../ip/pap_sw.sp

.param tclk=2.03125n
* TRST_N rises between TCLK rises 3 and 4, so the counter's window clock runs on rises 6 to 69;
* the average is taken over those 64 periods, which are also 65 whole data periods
.param tstart='4.5n+4.5*tclk'
.param tstop='tstart+64*tclk'

* SUPPLIES
* the bench drivers have their own supply, so only the IP's current is counted
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5
VDDBS vddbs 0 {vdd}
RVDDB vddbs vddb 0.5
VDDCS vddcs 0 {vdd}
RVDDC vddcs vddc 0.5

* REFERENCE
VREFS vrefs 0 {vddh/16}
RREF vrefs vref 1k

* INPUTS
VEN ens 0 pwl(0 0 1n 0 1.03n {vdd})
VDIN dins 0 pulse(0 {vdd} 4n 30p 30p 970p 2n)
VTCK tcks 0 pulse(0 {vdd} 4.5n 30p 30p 'tclk/2-30p' {tclk})
VRST rsts 0 pwl(0 0 9.5n 0 9.53n {vdd})
XDRD dins din vddb 0 bench_drv
XDRE ens en vddb 0 bench_drv
XDRT tcks tclk vddb 0 bench_drv
XDRR rsts trst_n vddb 0 bench_drv

XDUT din en tclk vref out bit vdd vddh 0 papshift
CSEG out 0 150f
XSW en vddc counter_vdd 0 pap_sw
XCNT tclk trst_n bit code0 code1 code2 code3 code4 code5 code6 valid counter_vdd 0 pap_counter

.tran 5p {4.5n+70*tclk}

* AVERAGE OVER ONE WINDOW
.meas tran i_vdd avg i(VDDS) from={tstart} to={tstop}
.meas tran i_vddh avg i(VDDHS) from={tstart} to={tstop}
.meas tran i_counter avg i(VDDCS) from={tstart} to={tstop}
.meas tran vdd_mw param='-i_vdd*vdd*1e3'
.meas tran vddh_mw param='-i_vddh*vddh*1e3'
.meas tran counter_mw param='-i_counter*vdd*1e3'
.meas tran ip_mw param='-(i_vdd*vdd+i_vddh*vddh)*1e3'
.meas tran total_mw param='ip_mw+counter_mw'

* THE WINDOW RAN
* VALID is low until the window's last clock and high one period after it
.meas tran valid_before find v(valid) at='tstop-1.5*tclk'
.meas tran valid_after find v(valid) at='tstop+tclk'
.meas tran window_errors param='(valid_before>0.1*vdd)+(valid_after<0.9*vdd)'
.end
