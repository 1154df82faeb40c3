pap_ls latch skew: 1010 at 1 Gb/s between the real buffer and driver
.include ../ip/pap_buf.sp
.include ../ip/pap_drv.sp
.include drivers.inc

* SUPPLIES
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5
VDDBS vddbs 0 {vdd}
RVDDB vddbs vddb 0.5

* DATA AND ENABLE
* EN rises first so the reset detector releases before data starts
VEN ens 0 pwl(0 0 1n 0 1.03n {vdd})
VDIN dins 0 pwl(0 0 8n 0 8.03n {vdd} 9n {vdd} 9.03n 0 10n 0 10.03n {vdd} 11n {vdd} 11.03n 0 12n 0 12.03n {vdd} 13n {vdd} 13.03n 0)
XDRD dins din vddb 0 bench_drv
XDRE ens en vddb 0 bench_drv

XBUF din en d db vdd 0 pap_buf
XLS d db en a b x vdd vddh 0 pap_ls
XDRV a b x out vddh 0 pap_drv
CSEG out 0 150f

.tran 1p 15n

* third period of the pattern
* both figures feed skew_ps, so a missed edge voids the run instead of leaving an old value
.meas tran rise_a trig v(db) val='vdd/2' rise=1 td=12.5n targ v(a) val='vddh/2' rise=1 td=12.5n
.meas tran rise_b trig v(d) val='vdd/2' rise=1 td=11.5n targ v(b) val='vddh/2' rise=1 td=11.5n
.meas tran skew_ps param='(rise_a-rise_b)*1e12'
.end
