pap_drv output edge: 1010 at 1 Gb/s from the real latch into the segment and the sampler
.include ../ip/pap_buf.sp
.include ../ip/pap_ls.sp
.include ../ip/pap_div.sp
.include ../ip/pap_cmp.sp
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

* DRIVER AND ITS LOAD
XBUF din en d db vdd 0 pap_buf
XLS d db en a b x vdd vddh 0 pap_ls
XDRV a b x out vddh 0 pap_drv
XDIV out sns 0 pap_div
XCMP sns vref tclk bit vdd 0 pap_cmp
CSEG out 0 150f

.tran 1p 15n

* third rising edge of OUT
* rise_ps is computed from t_rise, so a missed edge voids the run instead of leaving an old value
.meas tran t_rise trig v(out) val='0.2*vddh' rise=3 targ v(out) val='0.8*vddh' rise=3
.meas tran rise_ps param='t_rise*1e12'
.end
