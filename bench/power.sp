papshift power: test mode on and 1010 at 1 Gb/s
.include ../ip/papshift.sp
.include drivers.inc

.param tclk=2.03125n
* one K = 64 window of TCLK, which is also 65 whole data periods
.param tstart='4.5n+4*tclk'
.param tstop='tstart+64*tclk'

* SUPPLIES
* the bench drivers have their own supply, so only the IP's current is counted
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
VEN ens 0 pwl(0 0 1n 0 1.03n {vdd})
VDIN dins 0 pulse(0 {vdd} 4n 30p 30p 970p 2n)
VTCK tcks 0 pulse(0 {vdd} 4.5n 30p 30p 'tclk/2-30p' {tclk})
XDRD dins din vddb 0 bench_drv
XDRE ens en vddb 0 bench_drv
XDRT tcks tclk vddb 0 bench_drv

XDUT din en tclk vref out bit vdd vddh 0 papshift
CSEG out 0 150f

.tran 2p {4.5n+69*tclk}

* AVERAGE OVER ONE WINDOW
.meas tran i_vdd avg i(VDDS) from={tstart} to={tstop}
.meas tran i_vddh avg i(VDDHS) from={tstart} to={tstop}
.meas tran vdd_mw param='-i_vdd*vdd*1e3'
.meas tran vddh_mw param='-i_vddh*vddh*1e3'
.meas tran ip_mw param='-(i_vdd*vdd+i_vddh*vddh)*1e3'
.meas tran total_mw param='ip_mw'
.end
