# PAP_COUNTER
COUNTER_RTL := rtl/pap_counter.sv
COSIM_IMAGE := build/cosim/pap_counter.vvp
# ngspice loads its own libvvp, which runs only images of the same Icarus release
IVERILOG    ?= iverilog

.PHONY: counter counter-synth cosim cosim-demo

counter:
	bench/counter.sh

counter-synth:
	mkdir -p build/counter
	yosys -q -l build/counter/synth.log -p "read_slang $(COUNTER_RTL); synth -top pap_counter; stat"

# CO-SIMULATION IMAGE
cosim: $(COSIM_IMAGE)

$(COSIM_IMAGE): $(COUNTER_RTL) bench/cosim/pap_counter_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pap_counter_cosim -o $@ $^

cosim-demo: $(COSIM_IMAGE)
	ngspice -b bench/cosim/cosim_demo.sp
