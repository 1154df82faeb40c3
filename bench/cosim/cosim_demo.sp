pap_counter co-simulation demo, K = 64 with BIT high for 25 samples

.param vdd=1.2
.param period=2.03125n

.include pap_counter_cosim.inc

* The image path is relative, so the deck runs from the project root (make cosim-demo).
.model pap_counter_vvp d_cosim simulation="ivlng" sim_args=["build/cosim/pap_counter.vvp"] delay=10p

* STIMULUS
* The window takes the decisions of rising edges 1 to 64 after TRST_N rises at 2.5 ns.
* BIT rises 100 ps after edge 11 and falls 100 ps after edge 36, so 25 samples are high.
* It rises again after VALID, which must leave CODE alone.
Vtclk tclk 0 pulse(0 {vdd} 1n 30p 30p {period/2-30p} {period})
Vtrst trst_n 0 pwl(0 0 2.5n 0 2.53n {vdd})
Vbit bit 0 pwl(0 0 23.44375n 0 23.47375n {vdd} 74.225n {vdd} 74.255n 0 137n 0 137.03n {vdd})
Vvdd vdd 0 {vdd}

Xcounter tclk trst_n bit code0 code1 code2 code3 code4 code5 code6 valid vdd 0 pap_counter_cosim

.tran 10p 150n

* RESULTS
* Both codes use valid_ns, so a run in which VALID never rises fails them too.
.meas tran valid_start find v(valid) at=2n
.meas tran valid_at_end find v(valid) at=150n
.meas tran valid_rise when v(valid)={vdd/2} rise=1
.meas tran valid_ns param='valid_rise*1e9'
.meas tran b0 find v(code0) at=136n
.meas tran b1 find v(code1) at=136n
.meas tran b2 find v(code2) at=136n
.meas tran b3 find v(code3) at=136n
.meas tran b4 find v(code4) at=136n
.meas tran b5 find v(code5) at=136n
.meas tran b6 find v(code6) at=136n
.meas tran code param='(b0+2*b1+4*b2+8*b3+16*b4+32*b5+64*b6)/vdd + 0*valid_ns'
.meas tran h0 find v(code0) at=150n
.meas tran h1 find v(code1) at=150n
.meas tran h2 find v(code2) at=150n
.meas tran h3 find v(code3) at=150n
.meas tran h4 find v(code4) at=150n
.meas tran h5 find v(code5) at=150n
.meas tran h6 find v(code6) at=150n
.meas tran code_held param='(h0+2*h1+4*h2+8*h3+16*h4+32*h5+64*h6)/vdd + 0*valid_ns'

.end
