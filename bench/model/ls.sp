papshift model, pap_ls: latch edges between the real buffer and the real driver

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

* LATCH BETWEEN BUFFER AND DRIVER
* The divider and the sampler are left off OUT, because they moved A and B by less than 0.1 ps
* in a scratch run at tt.
XBUF din en d db vdd 0 pap_buf
XLS d db en a b x vdd vddh 0 pap_ls
XDRV a b x out vddh 0 pap_drv
CSEG out 0 150f

.tran 5p 14.5n

* THIRD PERIOD
.meas tran ls_pulldown_set trig v(d) val='vdd/2' rise=3 targ v(a) val='vddh/2' fall=3
.meas tran ls_latch_set trig v(a) val='vddh/2' fall=3 targ v(b) val='vddh/2' rise=3
.meas tran ls_pulldown_reset trig v(db) val='vdd/2' rise=3 targ v(b) val='vddh/2' fall=3
.meas tran ls_latch_reset trig v(b) val='vddh/2' fall=3 targ v(a) val='vddh/2' rise=3

* KICK NET STEP, as the path bench takes it
.meas tran b_before find v(b) when v(din)='vdd/2' rise=3
.meas tran b_after find v(b) when v(d)='0.9*vdd' rise=3
.meas tran a_before find v(a) when v(din)='vdd/2' fall=3
.meas tran a_after find v(a) when v(db)='0.9*vdd' rise=3
.meas tran ls_kick_b param='b_after-b_before'
.meas tran ls_kick_a param='a_after-a_before'
.end
