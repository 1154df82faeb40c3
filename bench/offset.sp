* pap_cmp input offset from a slow ramp behind the divider and the reference resistor
.include ../ip/pap_div.sp
.include ../ip/pap_cmp.sp
.include drivers.inc

.param vh={vddh}
.param per=2.03125n
.param t0=1n
.param ncyc=32
.param span=8m

* SUPPLIES
VDDS VDDS 0 {vdd}
RDD VDDS VDD 0.5
VVSS VSS 0 0

* CLOCK
VTCK TCKIN 0 pulse(0 {vdd} {t0} 30p 30p {per/2-30p} {per})
XTDRV TCKIN TCLK VDD VSS bench_drv

* INPUTS
* SNS - VREF ramps from -span to +span at 0.5 mV a cycle, so OUT ramps eight times that.
* The ramp starts at the first decision and goes through the divider, which keeps the kickback
* residue of the real source impedances in the figure.
.param tend={t0+ncyc*per}
VOUT OUTS 0 pwl(0 {vh/2-8*span} {t0} {vh/2-8*span} {tend} {vh/2+8*span})
ROUT OUTS OUT 200
CSEG OUT VSS 150f
XDIV OUT SNS VSS pap_div
VREFS VREFS 0 {vh/16}
RREF VREFS VREF 1k

* DEVICE UNDER TEST
XCMP SNS VREF TCLK BIT VDD VSS pap_cmp
CBIT BIT VSS 3f

.options method=gear reltol=1e-4
.tran 5p {tend+per/2}
.save v(TCLK) v(BIT)

* LAST ZERO TO ONE DECISION
.meas tran bstart find v(bit) at={t0+1.75*per}
.meas tran bend find v(bit) at={tend+0.25*per}
.meas tran tflip when v(bit)={vdd/2} rise=last
.meas tran vos_mv param='(bstart<0.1*vdd && bend>0.9*vdd) ? 1e3*(-span+2*span*floor((tflip-t0)/per)/ncyc) : 1e3'
.end
