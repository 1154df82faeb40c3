papshift power-up: VDDH ramps to 2.75 V with the core supply absent
.include ../ip/papshift.sp
.include drivers.inc

* SUPPLIES
* VDD absent, held at ground through a resistance
RVDD vdd 0 1k
VDDHS vddhs 0 pwl(0 0 10n 0 '10n+ramp' 2.75)
RVDDH vddhs vddh 0.5
VDDB vddb 0 0

* REFERENCE, ALSO ABSENT
RREF vref 0 1k

* INPUTS FROM UNPOWERED DRIVERS
VLOW lows 0 0
XDRD lows din vddb 0 bench_drv
XDRE lows en vddb 0 bench_drv
XDRT lows tclk vddb 0 bench_drv

XDUT din en tclk vref out bit vdd vddh 0 papshift
CSEG out 0 150f

.tran '(ramp+20n)/2000' '1.2*ramp+20n'

.meas tran out_max_v max v(out) from=0 to='1.2*ramp+20n'
.meas tran b_max_v max v(xdut.b) from=0 to='1.2*ramp+20n'
.meas tran vddh_end find v(vddh) at='1.2*ramp+20n'
.end
