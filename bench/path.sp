papshift path: delay, edges and DCD for 1010 at 1 Gb/s
.include ../ip/papshift.sp
.include drivers.inc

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
* EN rises first so the reset detector releases before data starts
VEN ens 0 pwl(0 0 1n 0 1.03n {vdd})
VDIN dins 0 pwl(0 0 8n 0 8.03n {vdd} 9n {vdd} 9.03n 0 10n 0 10.03n {vdd} 11n {vdd} 11.03n 0 12n 0 12.03n {vdd} 13n {vdd} 13.03n 0)
XDRD dins din vddb 0 bench_drv
XDRE ens en vddb 0 bench_drv
XDRT tcks tclk vddb 0 bench_drv

XDUT din en tclk vref out bit vdd vddh 0 papshift
CSEG out 0 150f

.tran 1p 15n

* third period of the pattern
.meas tran tpd_rise trig v(din) val='vdd/2' rise=3 targ v(out) val='vddh/2' rise=3
.meas tran tpd_fall trig v(din) val='vdd/2' fall=3 targ v(out) val='vddh/2' fall=3
.meas tran t_rise trig v(out) val='0.2*vddh' rise=3 targ v(out) val='0.8*vddh' rise=3
.meas tran t_fall trig v(out) val='0.8*vddh' fall=3 targ v(out) val='0.2*vddh' fall=3
.meas tran skew_r trig v(xdut.d) val='vdd/2' rise=3 targ v(xdut.db) val='vdd/2' fall=3
.meas tran skew_f trig v(xdut.d) val='vdd/2' fall=3 targ v(xdut.db) val='vdd/2' rise=3

.meas tran tpd_rise_ps param='tpd_rise*1e12'
.meas tran tpd_fall_ps param='tpd_fall*1e12'
.meas tran rise_ps param='t_rise*1e12'
.meas tran fall_ps param='t_fall*1e12'
.meas tran dcd_ps param='(tpd_fall-tpd_rise)*1e12'
.meas tran skew_rise_ps param='skew_r*1e12'
.meas tran skew_fall_ps param='skew_f*1e12'
.end
