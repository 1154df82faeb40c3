papshift test mode: K = 64 code against the OUT high time, counter co-simulated
.include testmode.inc

.tran 2p 150n

* OUT HIGH TIME
* mean of three periods spread over the window
.meas tran th1 trig v(out) val='vddh/2' rise=10 targ v(out) val='vddh/2' fall=10
.meas tran th2 trig v(out) val='vddh/2' rise=35 targ v(out) val='vddh/2' fall=35
.meas tran th3 trig v(out) val='vddh/2' rise=60 targ v(out) val='vddh/2' fall=60
.meas tran high_ps param='(th1+th2+th3)/3*1e12'

* CODE
.meas tran valid_v find v(valid) at=148n
.meas tran b0 find v(code0) at=148n
.meas tran b1 find v(code1) at=148n
.meas tran b2 find v(code2) at=148n
.meas tran b3 find v(code3) at=148n
.meas tran b4 find v(code4) at=148n
.meas tran b5 find v(code5) at=148n
.meas tran b6 find v(code6) at=148n
.meas tran code param='(b0+2*b1+4*b2+8*b3+16*b4+32*b5+64*b6)/vdd'
.meas tran valid param='valid_v/vdd'

* a code that is not yet valid counts as a gross error
.meas tran code_error_lsb param='code-(th1+th2+th3)/3/lsb+100*(1-valid)'
.end
