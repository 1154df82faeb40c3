papshift test mode at a 3 ns TCLK period: K = 64 code of an aliased sampling clock, counter co-simulated
.include testmode.inc

* An odd number of nanoseconds takes two phases of the 2 ns input, half a period apart,
* so the code reads 0, 32 or 64 whatever the duty in between.
.param tclk=3n

.tran 2p 210n

* OUT HIGH TIME
* mean of three periods spread over the window
.meas tran th1 trig v(out) val='vddh/2' rise=10 targ v(out) val='vddh/2' fall=10
.meas tran th2 trig v(out) val='vddh/2' rise=40 targ v(out) val='vddh/2' fall=40
.meas tran th3 trig v(out) val='vddh/2' rise=70 targ v(out) val='vddh/2' fall=70
.meas tran high_ps param='(th1+th2+th3)/3*1e12'

* CODE
* VALID rises 65 periods after the first counted edge at 10.5 ns, near 205.5 ns, and CODE is read between two TCLK edges after it
.meas tran valid_v find v(valid) at=207.5n
.meas tran b0 find v(code0) at=207.5n
.meas tran b1 find v(code1) at=207.5n
.meas tran b2 find v(code2) at=207.5n
.meas tran b3 find v(code3) at=207.5n
.meas tran b4 find v(code4) at=207.5n
.meas tran b5 find v(code5) at=207.5n
.meas tran b6 find v(code6) at=207.5n
.meas tran code param='(b0>0.9*vdd)+2*(b1>0.9*vdd)+4*(b2>0.9*vdd)+8*(b3>0.9*vdd)+16*(b4>0.9*vdd)+32*(b5>0.9*vdd)+64*(b6>0.9*vdd)'
.meas tran between param='(b0>0.1*vdd && b0<0.9*vdd)+(b1>0.1*vdd && b1<0.9*vdd)+(b2>0.1*vdd && b2<0.9*vdd)+(b3>0.1*vdd && b3<0.9*vdd)+(b4>0.1*vdd && b4<0.9*vdd)+(b5>0.1*vdd && b5<0.9*vdd)+(b6>0.1*vdd && b6<0.9*vdd)'
.meas tran valid param='valid_v>0.9*vdd'
.end
