papshift model, pap_drv: stage delays and slews from the real latch into OUT's real load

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
XDRT tcks tclk vddb 0 bench_drv

* D, DB AND ENABLE
* D and DB come from inverters of the buffer's output size, in step with the path bench's DIN.
* The latch then gives A and B edges that put the driver's delays within 1 ps of the path's
* in scratch runs at tt and ss_hot.
VEN ens 0 pwl(0 0 1n 0 1.03n {vdd})
VDN dns 0 pwl(0 {vdd} 8n {vdd} 8.03n 0 9n 0 9.03n {vdd} 10n {vdd} 10.03n 0 11n 0 11.03n {vdd} 12n {vdd} 12.03n 0 13n 0 13.03n {vdd})
VDBN dbns 0 pwl(0 0 8n 0 8.03n {vdd} 9n {vdd} 9.03n 0 10n 0 10.03n {vdd} 11n {vdd} 11.03n 0 12n 0 12.03n {vdd} 13n {vdd} 13.03n 0)
XDRE ens en vddb 0 bench_drv
XSD dns d vddb 0 model_lv_src
XSDB dbns db vddb 0 model_lv_src

* DRIVER BETWEEN LATCH AND SEGMENT
XLS d db en a b x vdd vddh 0 pap_ls
XDRV a b x out vddh 0 pap_drv
CSEG out 0 150f
XDIV out sns 0 pap_div
XCMP sns vref tclk bit vdd 0 pap_cmp

.tran 5p 15n

* STAGES ON THE THIRD PERIOD
.meas tran drv_hold_set trig v(b) val='vddh/2' rise=3 targ v(xdrv.y) val='vddh/2' rise=3
.meas tran drv_mid_set trig v(xdrv.y) val='vddh/2' rise=3 targ v(xdrv.m) val='vddh/2' fall=3
.meas tran drv_last_set trig v(xdrv.m) val='vddh/2' fall=3 targ v(out) val='vddh/2' rise=3
.meas tran drv_hold_reset trig v(a) val='vddh/2' rise=3 targ v(xdrv.y) val='vddh/2' fall=3
.meas tran drv_mid_reset trig v(xdrv.y) val='vddh/2' fall=3 targ v(xdrv.m) val='vddh/2' rise=3
.meas tran drv_last_reset trig v(xdrv.m) val='vddh/2' rise=3 targ v(out) val='vddh/2' fall=3

* SLEWS AT THE SWITCHING POINTS
* over 45 to 55 percent of the swing, around the vddh/2 crossing
.meas tran bb_fall_55 when v(xdrv.bb)='0.55*vddh' fall=3
.meas tran bb_fall_45 when v(xdrv.bb)='0.45*vddh' fall=3
.meas tran slew_bb_fall param='0.1*vddh/(bb_fall_45-bb_fall_55)'
.meas tran y_rise_45 when v(xdrv.y)='0.45*vddh' rise=3
.meas tran y_rise_55 when v(xdrv.y)='0.55*vddh' rise=3
.meas tran slew_y_rise param='0.1*vddh/(y_rise_55-y_rise_45)'
.meas tran m_fall_55 when v(xdrv.m)='0.55*vddh' fall=3
.meas tran m_fall_45 when v(xdrv.m)='0.45*vddh' fall=3
.meas tran slew_m_fall param='0.1*vddh/(m_fall_45-m_fall_55)'
.meas tran out_rise_45 when v(out)='0.45*vddh' rise=3
.meas tran out_rise_55 when v(out)='0.55*vddh' rise=3
.meas tran slew_out_rise param='0.1*vddh/(out_rise_55-out_rise_45)'
.meas tran y_fall_55 when v(xdrv.y)='0.55*vddh' fall=3
.meas tran y_fall_45 when v(xdrv.y)='0.45*vddh' fall=3
.meas tran slew_y_fall param='0.1*vddh/(y_fall_45-y_fall_55)'
.meas tran m_rise_45 when v(xdrv.m)='0.45*vddh' rise=3
.meas tran m_rise_55 when v(xdrv.m)='0.55*vddh' rise=3
.meas tran slew_m_rise param='0.1*vddh/(m_rise_55-m_rise_45)'
.meas tran out_fall_55 when v(out)='0.55*vddh' fall=3
.meas tran out_fall_45 when v(out)='0.45*vddh' fall=3
.meas tran slew_out_fall param='0.1*vddh/(out_fall_45-out_fall_55)'
.end
