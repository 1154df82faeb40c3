# PAP_COUNTER PHYSICAL FLOW
# flow/run.sh: ORFS on ihp-sg13g2, one-corner timing of the routed layout, figures and netlists under build/flow
FLOW_DONE    := build/flow/flow.done
FLOW_SOURCES := rtl/pap_counter.sv $(wildcard flow/*) tools/flow_figures.py tools/gate_spice.py

.PHONY: flow

flow: $(FLOW_DONE)

$(FLOW_DONE): $(FLOW_SOURCES)
	flow/run.sh
