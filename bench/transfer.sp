papshift transfer: OUT's high time against DIN's in a 2 ns square wave
.include ../ip/papshift.sp
.include drivers.inc

.param high=800p
.param tbit=2n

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
* the test mode's 2 ns square wave with the given high time at DIN's mid-rail
VEN ens 0 pwl(0 0 1n 0 1.03n {vdd})
VDIN dins 0 pulse(0 {vdd} 4n 30p 30p 'high-30p' {tbit})
XDRD dins din vddb 0 bench_drv
XDRE ens en vddb 0 bench_drv
XDRT tcks tclk vddb 0 bench_drv

XDUT din en tclk vref out bit vdd vddh 0 papshift
CSEG out 0 150f

.tran 1p 14n

* HIGH TIMES OVER ONE WHOLE PERIOD
* the fifth period, late enough for the latch and divider to settle; a level test reads zero when OUT never rises
.meas tran din_high integ par('v(din) > vdd/2 ? 1 : 0') from=12n to=14n
.meas tran out_high integ par('v(out) > vddh/2 ? 1 : 0') from=12n to=14n
.meas tran in_ps param='din_high*1e12'
.meas tran out_ps param='out_high*1e12'
.meas tran loss_ps param='(din_high-out_high)*1e12'
.end
