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

* D AND DB EDGES, 20 TO 80 PERCENT
.meas tran d_r trig v(xdut.d) val='0.2*vdd' rise=3 targ v(xdut.d) val='0.8*vdd' rise=3
.meas tran d_f trig v(xdut.d) val='0.8*vdd' fall=3 targ v(xdut.d) val='0.2*vdd' fall=3
.meas tran db_r trig v(xdut.db) val='0.2*vdd' rise=3 targ v(xdut.db) val='0.8*vdd' rise=3
.meas tran db_f trig v(xdut.db) val='0.8*vdd' fall=3 targ v(xdut.db) val='0.2*vdd' fall=3
.meas tran d_rise_ps param='d_r*1e12'
.meas tran d_fall_ps param='d_f*1e12'
.meas tran db_rise_ps param='db_r*1e12'
.meas tran db_fall_ps param='db_f*1e12'
.meas tran edge_rise_diff_ps param='(d_r-db_r)*1e12'
.meas tran edge_fall_diff_ps param='(d_f-db_f)*1e12'

* KICK NET STEP
* the rising node's move from DIN's crossing until its own pull-down gate has turned fully on
.meas tran b_before find v(xdut.b) when v(din)='vdd/2' rise=3
.meas tran b_after find v(xdut.b) when v(xdut.d)='0.9*vdd' rise=3
.meas tran a_before find v(xdut.a) when v(din)='vdd/2' fall=3
.meas tran a_after find v(xdut.a) when v(xdut.db)='0.9*vdd' rise=3
.meas tran kick_b_mv param='(b_after-b_before)*1e3'
.meas tran kick_a_mv param='(a_after-a_before)*1e3'

* LATCH NODES ABOUT THE HOLD THRESHOLD
* positive: both nodes above vddh/2 for that time; negative: both below
.meas tran b_up when v(xdut.b)='vddh/2' rise=3
.meas tran a_down when v(xdut.a)='vddh/2' fall=3
.meas tran a_up when v(xdut.a)='vddh/2' rise=3
.meas tran b_down when v(xdut.b)='vddh/2' fall=3
.meas tran overlap_set_ps param='(a_down-b_up)*1e12'
.meas tran overlap_reset_ps param='(b_down-a_up)*1e12'

* PARTS OF THE RISING PATH
.meas tran p_buf trig v(din) val='vdd/2' rise=3 targ v(xdut.d) val='vdd/2' rise=3
.meas tran p_pulldown trig v(xdut.d) val='vdd/2' rise=3 targ v(xdut.a) val='vddh/2' fall=3
.meas tran p_latch trig v(xdut.a) val='vddh/2' fall=3 targ v(xdut.b) val='vddh/2' rise=3
.meas tran p_drv trig v(xdut.b) val='vddh/2' rise=3 targ v(out) val='vddh/2' rise=3
.meas tran part_buf_ps param='p_buf*1e12'
.meas tran part_pulldown_ps param='p_pulldown*1e12'
.meas tran part_latch_ps param='p_latch*1e12'
.meas tran part_drv_ps param='p_drv*1e12'
* SUPPLIES OVER TWO DATA PERIODS
.meas tran i_vdd avg i(VDDS) from=10n to=14n
.meas tran i_vddh avg i(VDDHS) from=10n to=14n
.meas tran supply_mw param='-(i_vdd*vdd+i_vddh*vddh)*1e3'
.end
