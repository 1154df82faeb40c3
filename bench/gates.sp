papshift gates: the routed counter on transistors, one K = 64 window at TCLK 2.03125 ns
.include drivers.inc
.include ../build/flow/pap_counter.spice
.include ../ip/pap_sw.sp

.param tclk=2.03125n
.param t0=4n
* TCLK rise n (n = 1, 2, ...) starts at t0+(n-1)*tclk. TRST_N rises between rises 3 and 4,
* so the window takes BIT at the falls after rises 5 to 68, and VALID rises at rise 69.
.param trel='t0+2.75*tclk'
* power over the 64 gated periods: from the fall after rise 5 to the fall after rise 69
.param tpwr='t0+4.5*tclk'
* CODE read two periods after VALID, VALID checked low one period before it rises
.param tread='t0+70*tclk'
.param tlow='t0+67*tclk'
* clocks stop after rise 72, then TRST_N falls: idle from 5 ns later, for 10 ns
.param tstop='t0+72*tclk+0.5n'
.param tidle='tstop+5n'
.param tend='tidle+10n'

* SUPPLIES
* the bench drivers have their own supply, so only the counter's current is counted
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDBS vddbs 0 {vdd}
RVDDB vddbs vddb 0.5

* INPUTS
* 72 TCLK periods, then stopped low
VTCK tcks 0 pulse(0 {vdd} {t0} 30p 30p 'tclk/2-30p' {tclk} 72)
VRST rsts 0 pwl(0 0 {trel} 0 {trel+30p} {vdd} {tstop} {vdd} {tstop+30p} 0)
* BIT: the 64-bit pattern 1001101111011011001111100101000001001110111110000100110111101101
* (37 ones) repeated, bit n mod 64 being the decision of cycle n. Each change starts 0.84 ns
* after its TCLK rise starts, near the comparator's worst decision (863.9 ps at ss_hot), and
* ends 30 ps later, well before TCLK falls at 1.016 ns. Any 64 cycles in a row hold 37 ones.
VBIT bits 0 pwl(
+ 0 0 8.90250n 0 8.93250n {vdd} 12.96500n {vdd}
+ 12.99500n 0 14.99625n 0 15.02625n {vdd} 23.12125n {vdd}
+ 23.15125n 0 25.15250n 0 25.18250n {vdd} 29.21500n {vdd}
+ 29.24500n 0 31.24625n 0 31.27625n {vdd} 35.30875n {vdd}
+ 35.33875n 0 39.37125n 0 39.40125n {vdd} 49.52750n {vdd}
+ 49.55750n 0 53.59000n 0 53.62000n {vdd} 55.62125n {vdd}
+ 55.65125n 0 57.65250n 0 57.68250n {vdd} 59.68375n {vdd}
+ 59.71375n 0 69.84000n 0 69.87000n {vdd} 71.87125n {vdd}
+ 71.90125n 0 75.93375n 0 75.96375n {vdd} 82.02750n {vdd}
+ 82.05750n 0 84.05875n 0 84.08875n {vdd} 94.21500n {vdd}
+ 94.24500n 0 102.34000n 0 102.37000n {vdd} 104.37125n {vdd}
+ 104.40125n 0 108.43375n 0 108.46375n {vdd} 112.49625n {vdd}
+ 112.52625n 0 114.52750n 0 114.55750n {vdd} 122.65250n {vdd}
+ 122.68250n 0 124.68375n 0 124.71375n {vdd} 128.74625n {vdd}
+ 128.77625n 0 130.77750n 0 130.80750n {vdd} 134.84000n {vdd}
+ 134.87000n 0 138.90250n 0 138.93250n {vdd} 142.96500n {vdd}
+ 142.99500n 0 144.99625n 0 145.02625n {vdd})
XDRT tcks tclk vddb 0 bench_drv
XDRR rsts trst_n vddb 0 bench_drv
XDRB bits bit vddb 0 bench_drv

VENS ens 0 pwl(0 0 1n 0 1.03n {vdd})
XDRE ens en vddb 0 bench_drv
XSW en vdd vddc 0 pap_sw
XDUT tclk trst_n bit code0 code1 code2 code3 code4 code5 code6 valid vddc 0 pap_counter
* the test pads' buffers
CC0 code0 0 10f
CC1 code1 0 10f
CC2 code2 0 10f
CC3 code3 0 10f
CC4 code4 0 10f
CC5 code5 0 10f
CC6 code6 0 10f
CVL valid 0 10f

.tran 20p {tend}

* CODE AGAINST THE KNOWN COUNT, 37 = 0100101
.meas tran c0 find v(code0) at={tread}
.meas tran c1 find v(code1) at={tread}
.meas tran c2 find v(code2) at={tread}
.meas tran c3 find v(code3) at={tread}
.meas tran c4 find v(code4) at={tread}
.meas tran c5 find v(code5) at={tread}
.meas tran c6 find v(code6) at={tread}
.meas tran valid_high find v(valid) at={tread}
.meas tran valid_early find v(valid) at={tlow}
.meas tran code param='(c0>vdd/2)+2*(c1>vdd/2)+4*(c2>vdd/2)+8*(c3>vdd/2)+16*(c4>vdd/2)+32*(c5>vdd/2)+64*(c6>vdd/2)'
.meas tran code_errors param='(c0>vdd/2?0:1)+(c1>vdd/2?1:0)+(c2>vdd/2?0:1)+(c3>vdd/2?1:0)+(c4>vdd/2?1:0)+(c5>vdd/2?0:1)+(c6>vdd/2?1:0)+(valid_high>vdd/2?0:1)+(valid_early>vdd/2?1:0)'

* POWER OVER ONE WINDOW WHILE COUNTING
.meas tran i_count avg i(VDDS) from={tpwr} to={tpwr+64*tclk}
.meas tran vdd_uw param='-i_count*vdd*1e6'

* IDLE: CLOCKS STOPPED, TRST_N LOW
.meas tran i_idle avg i(VDDS) from={tidle} to={tend}
.meas tran idle_na param='-i_idle*1e9'
.meas tran code_idle find v(code0) at={tend}
.end
