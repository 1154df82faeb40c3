* pap_cmp decisions at 1 mV behind the divider and the reference resistor
.include ../ip/pap_div.sp
.include ../ip/pap_cmp.sp
.include drivers.inc

.param vh={vddh}
.param per=2.03125n
.param t0=1n
.param dout=8m

* SUPPLIES
VDDS VDDS 0 {vdd}
RDD VDDS VDD 0.5
VVSS VSS 0 0

* CLOCK
VTCK TCKIN 0 pulse(0 {vdd} {t0} 30p 30p {per/2-30p} {per})
XTDRV TCKIN TCLK VDD VSS bench_drv

* INPUTS
* OUT sits at vddh/2 plus or minus 8 mV, which puts SNS 1 mV either side of VREF.
* Decisions 0 to 5 see +1 mV, 6 to 11 see -1 mV, 12 to 19 alternate from +1 mV.
* Each change lands 0.6 periods after a rising edge, inside the reset phase.
.param up={vh/2+dout}
.param dn={vh/2-dout}
.func tk(k) {t0+(k-1)*per+0.6*per}
VOUT OUTS 0 pwl(0 {up}
+ {tk(6)} {up} {tk(6)+30p} {dn}
+ {tk(12)} {dn} {tk(12)+30p} {up}
+ {tk(13)} {up} {tk(13)+30p} {dn}
+ {tk(14)} {dn} {tk(14)+30p} {up}
+ {tk(15)} {up} {tk(15)+30p} {dn}
+ {tk(16)} {dn} {tk(16)+30p} {up}
+ {tk(17)} {up} {tk(17)+30p} {dn}
+ {tk(18)} {dn} {tk(18)+30p} {up}
+ {tk(19)} {up} {tk(19)+30p} {dn})
ROUT OUTS OUT 200
CSEG OUT VSS 150f
XDIV OUT SNS VSS pap_div
VREFS VREFS 0 {vh/16}
RREF VREFS VREF 1k

* DEVICE UNDER TEST
XCMP SNS VREF TCLK BIT VDD VSS pap_cmp
CBIT BIT VSS 3f

.options method=gear reltol=1e-4
.tran 2p {t0+20*per}
.save v(TCLK) v(BIT) v(SNS) v(VREF) v(OUT)

* BIT AT EACH RESET PHASE
.func ts(k) {t0+k*per+0.75*per}
.meas tran b0 find v(bit) at={ts(0)}
.meas tran b1 find v(bit) at={ts(1)}
.meas tran b2 find v(bit) at={ts(2)}
.meas tran b3 find v(bit) at={ts(3)}
.meas tran b4 find v(bit) at={ts(4)}
.meas tran b5 find v(bit) at={ts(5)}
.meas tran b6 find v(bit) at={ts(6)}
.meas tran b7 find v(bit) at={ts(7)}
.meas tran b8 find v(bit) at={ts(8)}
.meas tran b9 find v(bit) at={ts(9)}
.meas tran b10 find v(bit) at={ts(10)}
.meas tran b11 find v(bit) at={ts(11)}
.meas tran b12 find v(bit) at={ts(12)}
.meas tran b13 find v(bit) at={ts(13)}
.meas tran b14 find v(bit) at={ts(14)}
.meas tran b15 find v(bit) at={ts(15)}
.meas tran b16 find v(bit) at={ts(16)}
.meas tran b17 find v(bit) at={ts(17)}
.meas tran b18 find v(bit) at={ts(18)}
.meas tran b19 find v(bit) at={ts(19)}

* WRONG OR UNRESOLVED DECISIONS
.meas tran errors param='(b0<0.9*vdd)+(b1<0.9*vdd)+(b2<0.9*vdd)+(b3<0.9*vdd)+(b4<0.9*vdd)+(b5<0.9*vdd)
+ +(b6>0.1*vdd)+(b7>0.1*vdd)+(b8>0.1*vdd)+(b9>0.1*vdd)+(b10>0.1*vdd)+(b11>0.1*vdd)
+ +(b12<0.9*vdd)+(b13>0.1*vdd)+(b14<0.9*vdd)+(b15>0.1*vdd)+(b16<0.9*vdd)+(b17>0.1*vdd)
+ +(b18<0.9*vdd)+(b19>0.1*vdd)'

* DECISION TIME WHERE BIT TOGGLES
* BIT is searched only up to the falling edge of its own cycle, so a late or missing toggle fails the measure.
.func tr(k) {t0+k*per}
.meas tran c6 when v(tclk)={vdd/2} rise=1 from={tr(6)-0.3n} to={tr(6)+0.3n}
.meas tran t6 when v(bit)={vdd/2} fall=1 from={tr(6)} to={tr(6)+per/2}
.meas tran c12 when v(tclk)={vdd/2} rise=1 from={tr(12)-0.3n} to={tr(12)+0.3n}
.meas tran t12 when v(bit)={vdd/2} rise=1 from={tr(12)} to={tr(12)+per/2}
.meas tran c13 when v(tclk)={vdd/2} rise=1 from={tr(13)-0.3n} to={tr(13)+0.3n}
.meas tran t13 when v(bit)={vdd/2} fall=1 from={tr(13)} to={tr(13)+per/2}
.meas tran c14 when v(tclk)={vdd/2} rise=1 from={tr(14)-0.3n} to={tr(14)+0.3n}
.meas tran t14 when v(bit)={vdd/2} rise=1 from={tr(14)} to={tr(14)+per/2}
.meas tran c15 when v(tclk)={vdd/2} rise=1 from={tr(15)-0.3n} to={tr(15)+0.3n}
.meas tran t15 when v(bit)={vdd/2} fall=1 from={tr(15)} to={tr(15)+per/2}
.meas tran c16 when v(tclk)={vdd/2} rise=1 from={tr(16)-0.3n} to={tr(16)+0.3n}
.meas tran t16 when v(bit)={vdd/2} rise=1 from={tr(16)} to={tr(16)+per/2}
.meas tran c17 when v(tclk)={vdd/2} rise=1 from={tr(17)-0.3n} to={tr(17)+0.3n}
.meas tran t17 when v(bit)={vdd/2} fall=1 from={tr(17)} to={tr(17)+per/2}
.meas tran c18 when v(tclk)={vdd/2} rise=1 from={tr(18)-0.3n} to={tr(18)+0.3n}
.meas tran t18 when v(bit)={vdd/2} rise=1 from={tr(18)} to={tr(18)+per/2}
.meas tran c19 when v(tclk)={vdd/2} rise=1 from={tr(19)-0.3n} to={tr(19)+0.3n}
.meas tran t19 when v(bit)={vdd/2} fall=1 from={tr(19)} to={tr(19)+per/2}
.meas tran decide_ps param='1e12*max(max(max(t6-c6,t12-c12),max(t13-c13,t14-c14)),max(max(t15-c15,t16-c16),max(max(t17-c17,t18-c18),t19-c19)))'

* REFERENCE DISTURBANCE
.meas tran vrefhi max v(vref) from={tr(1)}
.meas tran vreflo min v(vref) from={tr(1)}
.meas tran kick_mv param='1e3*max(vrefhi-vh/16,vh/16-vreflo)'
.end
