papshift model, pap_cmp: aperture from OUT edges swept across TCLK

* SUPPLIES
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5
VDDBS vddbs 0 {vdd}
RVDDB vddbs vddb 0.5

* REFERENCE
VREFS vrefs 0 {vddh/16}
RREF vrefs vref 1k

* TEST CLOCK, the test mode's period
VTCK tcks 0 pulse(0 {vdd} {tclk_start} 30p 30p {tclk_period/2-30p} {tclk_period})
XDRT tcks tclk vddb 0 bench_drv

* OUT
* one edge in each TCLK period, rising and falling in turn, from the source VOS that the run adds
XSO outs out vddh 0 model_out_src
CSEG out 0 150f

* DIVIDER AND SAMPLER
XDIV out sns 0 pap_div
XCMP sns vref tclk bit vdd 0 pap_cmp
CBIT bit 0 3f                                   ; counter input

.options method=gear reltol=1e-4
