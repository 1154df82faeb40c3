* pap_div step response at OUT edges of 100 ps
.include ../ip/pap_div.sp
.include ../ip/pap_cmp.sp
.include drivers.inc

.param vh={vddh}

* SUPPLIES
VDDS VDDS 0 {vdd}
RDD VDDS VDD 0.5
VHS VHS 0 {vddh}
RHH VHS VDDH 0.5
VVSS VSS 0 0

* OUT EDGES FROM AN HV INVERTER PAIR
VSTEP STEP 0 pwl(0 0 0.5n 0 0.53n {vh} 10.5n {vh} 10.53n 0)
XDN1 MID STEP VSS VSS sg13_hv_nmos w=4u l=0.45u
XDP1 MID STEP VDDH VDDH sg13_hv_pmos w=8u l=0.4u
XDN2 OUT MID VSS VSS sg13_hv_nmos w=16u l=0.45u
XDP2 OUT MID VDDH VDDH sg13_hv_pmos w=32u l=0.4u
CSEG OUT VSS 150f

* DIVIDER AND SAMPLER
* The comparator is held in reset, so SNS carries its input capacitance without the kickback.
XDIV OUT SNS VSS pap_div
VREFS VREFS 0 {vh/16}
RREF VREFS VREF 1k
XCMP SNS VREF TCLK BIT VDD VSS pap_cmp
VTCK TCKIN 0 0
XTDRV TCKIN TCLK VDD VSS bench_drv

.options method=gear reltol=1e-4
.tran 2p 20.5n
.save v(OUT) v(SNS)

* OUT EDGE
.meas tran t20 when v(out)={0.2*vh} rise=1
.meas tran t80 when v(out)={0.8*vh} rise=1
.meas tran rise_ps param='1e12*(t80-t20)'
.meas tran tup when v(out)={vh/2} rise=1
.meas tran tdown when v(out)={vh/2} fall=1

* SNS FLATNESS AFTER EACH EDGE
* The windows open at least 0.45 ns after OUT crosses vddh/2 (tup and tdown).
.meas tran shigh avg v(sns) from=9.9n to=10.4n
.meas tran slow avg v(sns) from=19.9n to=20.4n
.meas tran hmax max v(sns) from=1.3n to=10.4n
.meas tran hmin min v(sns) from=1.3n to=10.4n
.meas tran lmax max v(sns) from=11.3n to=20.4n
.meas tran lmin min v(sns) from=11.3n to=20.4n
.meas tran flat_pct param='100*max(max(hmax-shigh,shigh-hmin),max(lmax-slow,slow-lmin))/(shigh-slow)'
.meas tran ratio param='(shigh-slow)/vh'
.end
