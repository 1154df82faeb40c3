papshift model, pap_buf: D and DB edges from DIN into the latch

* SUPPLIES
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5
VDDBS vddbs 0 {vdd}
RVDDB vddbs vddb 0.5

* DATA AND ENABLE, as in the path bench
VEN ens 0 pwl(0 0 1n 0 1.03n {vdd})
VDIN dins 0 pwl(0 0 8n 0 8.03n {vdd} 9n {vdd} 9.03n 0 10n 0 10.03n {vdd} 11n {vdd} 11.03n 0 12n 0 12.03n {vdd} 13n {vdd} 13.03n 0)
XDRD dins din vddb 0 bench_drv
XDRE ens en vddb 0 bench_drv

* BUFFER INTO THE LATCH
* The latch's own outputs stay open, because the driver on A and B moved the buffer's crossings
* by 0.7 ps or less in scratch runs at tt and ss_hot.
XBUF din en d db vdd 0 pap_buf
XLS d db en a b x vdd vddh 0 pap_ls

.tran 5p 14n

* THIRD PERIOD
.meas tran buf_d_rise trig v(din) val='vdd/2' rise=3 targ v(d) val='vdd/2' rise=3
.meas tran buf_db_fall trig v(din) val='vdd/2' rise=3 targ v(db) val='vdd/2' fall=3
.meas tran buf_d_fall trig v(din) val='vdd/2' fall=3 targ v(d) val='vdd/2' fall=3
.meas tran buf_db_rise trig v(din) val='vdd/2' fall=3 targ v(db) val='vdd/2' rise=3
.end
