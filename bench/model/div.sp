papshift model, pap_div: SNS behind OUT's edges into the sampler

* SUPPLIES
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5
VDDBS vddbs 0 {vdd}
RVDDB vddbs vddb 0.5

* REFERENCE AND STOPPED TEST CLOCK
* The comparator is held in reset, so SNS carries its input capacitance without the kickback.
VREFS vrefs 0 {vddh/16}
RREF vrefs vref 1k
VTCK tcks 0 0
XDRT tcks tclk vddb 0 bench_drv

* OUT AS IN THE TEST MODE
* a 2 ns square wave through an inverting source with the driver's mid and last stage sizes
VOS outs 0 pwl(0 {vddh} 1n {vddh} 1.03n 0 2n 0 2.03n {vddh} 3n {vddh} 3.03n 0 4n 0 4.03n {vddh} 5n {vddh} 5.03n 0 6n 0 6.03n {vddh})
XSO outs out vddh 0 model_out_src
CSEG out 0 150f

* DIVIDER INTO THE SAMPLER
XDIV out sns 0 pap_div
XCMP sns vref tclk bit vdd 0 pap_cmp

.options method=gear reltol=1e-4
.tran 5p 7n

* THIRD PERIOD
.meas tran out_up when v(out)='vddh/2' rise=3
.meas tran out_down when v(out)='vddh/2' fall=3
.meas tran sns_up when v(sns)='vddh/16' rise=3
.meas tran sns_down when v(sns)='vddh/16' fall=3
.meas tran div_delay_rise param='sns_up-out_up'
.meas tran div_delay_fall param='sns_down-out_down'

* SNS SLOPES over 45 to 55 percent of its swing
.meas tran sns_rise_45 when v(sns)='0.45*vddh/8' rise=3
.meas tran sns_rise_55 when v(sns)='0.55*vddh/8' rise=3
.meas tran sns_fall_55 when v(sns)='0.55*vddh/8' fall=3
.meas tran sns_fall_45 when v(sns)='0.45*vddh/8' fall=3
.meas tran sns_slope_rise param='0.1*vddh/8/(sns_rise_55-sns_rise_45)'
.meas tran sns_slope_fall param='0.1*vddh/8/(sns_fall_45-sns_fall_55)'

* SOURCE DELAY, from the source's input edge at its half swing to OUT
.meas tran source_rise param='out_up-5.015n'
.meas tran source_fall param='out_down-6.015n'
.end
