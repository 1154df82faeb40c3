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

* each bit is a one above 0.9 vdd and a zero below 0.1 vdd, and a level between is a gross error
.meas tran code param='(b0>0.9*vdd)+2*(b1>0.9*vdd)+4*(b2>0.9*vdd)+8*(b3>0.9*vdd)+16*(b4>0.9*vdd)+32*(b5>0.9*vdd)+64*(b6>0.9*vdd)'
.meas tran between param='(b0>0.1*vdd && b0<0.9*vdd)+(b1>0.1*vdd && b1<0.9*vdd)+(b2>0.1*vdd && b2<0.9*vdd)+(b3>0.1*vdd && b3<0.9*vdd)+(b4>0.1*vdd && b4<0.9*vdd)+(b5>0.1*vdd && b5<0.9*vdd)+(b6>0.1*vdd && b6<0.9*vdd)'
.meas tran valid param='valid_v>0.9*vdd'

* a code that is not yet valid, or has a bit between the rails, counts as a gross error
.meas tran code_error_lsb param='code-(th1+th2+th3)/3/lsb+100*(1-valid)+100*between'
.end
