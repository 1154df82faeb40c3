* VDD is unused here but keeps the pins of the gate-level counter that will replace this wrapper.
.subckt pap_counter_cosim TCLK TRST_N BIT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 VALID VDD VSS

* BRIDGES IN
* Equal thresholds leave the bridge no unknown band, which Icarus would take as an extra clock edge.
Ainputs [%vd(TCLK VSS) %vd(TRST_N VSS) %vd(BIT VSS)] [tclk_d trst_n_d bit_d] pap_counter_adc
.model pap_counter_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* ICARUS
* The deck defines the model pap_counter_vvp, because only the deck can name the project root:
* .model pap_counter_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pap_counter.vvp"] delay=10p
Acounter [tclk_d trst_n_d bit_d] [code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d] pap_counter_vvp

* BRIDGES OUT
Aoutputs [code0_d code1_d code2_d code3_d code4_d code5_d code6_d valid_d]
+ [%vd(CODE0 VSS) %vd(CODE1 VSS) %vd(CODE2 VSS) %vd(CODE3 VSS) %vd(CODE4 VSS) %vd(CODE5 VSS) %vd(CODE6 VSS) %vd(VALID VSS)]
+ pap_counter_dac
.model pap_counter_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

.ends pap_counter_cosim
