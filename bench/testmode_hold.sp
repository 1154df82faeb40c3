papshift test mode: CODE read at VALID and again three windows later
.include testmode.inc
.param duty=0.4

.tran 5p 540n
.save v(out) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)

* FIRST READ, just after VALID
.meas tran va find v(valid) at=148n
.meas tran a0 find v(code0) at=148n
.meas tran a1 find v(code1) at=148n
.meas tran a2 find v(code2) at=148n
.meas tran a3 find v(code3) at=148n
.meas tran a4 find v(code4) at=148n
.meas tran a5 find v(code5) at=148n
.meas tran a6 find v(code6) at=148n

* SECOND READ, three windows of 130 ns later
.meas tran vb find v(valid) at=538n
.meas tran b0 find v(code0) at=538n
.meas tran b1 find v(code1) at=538n
.meas tran b2 find v(code2) at=538n
.meas tran b3 find v(code3) at=538n
.meas tran b4 find v(code4) at=538n
.meas tran b5 find v(code5) at=538n
.meas tran b6 find v(code6) at=538n

* each bit is a one above 0.9 vdd and a zero below 0.1 vdd
.meas tran code_first param='(a0>0.9*vdd)+2*(a1>0.9*vdd)+4*(a2>0.9*vdd)+8*(a3>0.9*vdd)+16*(a4>0.9*vdd)+32*(a5>0.9*vdd)+64*(a6>0.9*vdd)'
.meas tran code_second param='(b0>0.9*vdd)+2*(b1>0.9*vdd)+4*(b2>0.9*vdd)+8*(b3>0.9*vdd)+16*(b4>0.9*vdd)+32*(b5>0.9*vdd)+64*(b6>0.9*vdd)'
.meas tran between param='(a0>0.1*vdd && a0<0.9*vdd)+(a1>0.1*vdd && a1<0.9*vdd)+(a2>0.1*vdd && a2<0.9*vdd)+(a3>0.1*vdd && a3<0.9*vdd)+(a4>0.1*vdd && a4<0.9*vdd)+(a5>0.1*vdd && a5<0.9*vdd)+(a6>0.1*vdd && a6<0.9*vdd)+(b0>0.1*vdd && b0<0.9*vdd)+(b1>0.1*vdd && b1<0.9*vdd)+(b2>0.1*vdd && b2<0.9*vdd)+(b3>0.1*vdd && b3<0.9*vdd)+(b4>0.1*vdd && b4<0.9*vdd)+(b5>0.1*vdd && b5<0.9*vdd)+(b6>0.1*vdd && b6<0.9*vdd)'
.meas tran valid_both param='(va>0.9*vdd)+(vb>0.9*vdd)'

* a code that moved, a VALID low at either read, or a bit between the rails counts
.meas tran code_change param='abs(code_second-code_first)+(2-valid_both)+between'
.end
