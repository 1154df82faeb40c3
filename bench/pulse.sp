papshift pulse loss: one isolated input pulse after a long low
.include ../ip/papshift.sp
.include drivers.inc

.param width=500p

* SUPPLIES
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5
VDDBS vddbs 0 {vdd}
RVDDB vddbs vddb 0.5

* REFERENCE AND STOPPED TEST CLOCK
VREFS vrefs 0 {vddh/16}
RREF vrefs vref 1k
VTCK tcks 0 0

* DATA AND ENABLE
* DIN stays low for 7 ns after EN, so the latch and hold start from rest
VEN ens 0 pwl(0 0 1n 0 1.03n {vdd})
VDIN dins 0 pwl(0 0 8n 0 8.03n {vdd} '8n+width' {vdd} '8.03n+width' 0)
XDRD dins din vddb 0 bench_drv
XDRE ens en vddb 0 bench_drv
XDRT tcks tclk vddb 0 bench_drv

XDUT din en tclk vref out bit vdd vddh 0 papshift
CSEG out 0 150f

.tran 1p '10.5n+width'

* HIGH TIMES
* integrals of a level test, so a pulse that never reaches OUT reads zero rather than failing a crossing
.meas tran din_high integ par('v(din) > vdd/2 ? 1 : 0') from=7n to='10.5n+width'
.meas tran out_high integ par('v(out) > vddh/2 ? 1 : 0') from=7n to='10.5n+width'
.meas tran out_peak max v(out) from=7n to='10.5n+width'
.meas tran in_ps param='din_high*1e12'
.meas tran out_ps param='out_high*1e12'
.meas tran loss_ps param='(din_high-out_high)*1e12'
.meas tran peak_v param='out_peak'
.end
