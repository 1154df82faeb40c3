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

.meas tran code_first param='(a0+2*a1+4*a2+8*a3+16*a4+32*a5+64*a6)/vdd'
.meas tran code_second param='(b0+2*b1+4*b2+8*b3+16*b4+32*b5+64*b6)/vdd'

* a code that moved, or a VALID that is low at either read, counts; rounding keeps a clean run at exactly 0
.meas tran code_change param='floor(abs(code_second-code_first)+0.5)+floor(abs(2-(va+vb)/vdd)*100+0.5)'
.end
