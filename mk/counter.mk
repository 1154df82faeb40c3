# PAP_COUNTER
COUNTER_RTL := rtl/pap_counter.sv
PDK_ROOT    ?= /opt/pdk
# the counter instantiates the kit's clock gate, so every Icarus run reads the kit's cell models
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v \
               $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v
COSIM_IMAGE := build/cosim/pap_counter.vvp
# ngspice loads its own libvvp, which runs only images of the same Icarus release
IVERILOG    ?= iverilog

.PHONY: counter counter-synth cosim cosim-demo

counter:
	bench/counter.sh

counter-synth:
	mkdir -p build/counter
	yosys -q -l build/counter/synth.log -p "read_liberty -lib $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib; read_slang $(COUNTER_RTL); synth -top pap_counter; stat"

# CO-SIMULATION IMAGE
cosim: $(COSIM_IMAGE)

# Icarus ignores the cell models' specify blocks, with a 'sorry' note for some
$(COSIM_IMAGE): $(COUNTER_RTL) bench/cosim/pap_counter_cosim.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -s pap_counter_cosim -o $@ $^ $(CELL_MODELS) > $(@D)/compile.log 2>&1 || { cat $(@D)/compile.log; exit 1; }

cosim-demo: $(COSIM_IMAGE)
	ngspice -b bench/cosim/cosim_demo.sp
