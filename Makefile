# papshift
SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/papshift.toml
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml %.corners.toml,$(wildcard signoff/*.toml))

include mk/counter.mk
include mk/flow.mk
include mk/layout.mk

.PHONY: all deps sim test unit signoff fo4 crossings powerup-mp2 alias-run datasheet-plots transfer clean

all: test

# SET-UP
deps:
	@command -v ngspice > /dev/null || { echo "ngspice not found" >&2; exit 1; }
	@command -v iverilog > /dev/null || { echo "iverilog not found" >&2; exit 1; }
	@command -v $(SIGNOFF) > /dev/null || { echo "signoff not found" >&2; exit 1; }
	@$(PYTHON) -c "import numpy, pytest" 2> /dev/null || $(PYTHON) -m pip install --quiet numpy pytest

# WHOLE CIRCUIT AT TYPICAL
sim: deps cosim
	$(SIGNOFF) sim $(CONFIG) whole --corner tt --samples 0

# TESTS AND SIGN-OFF
test: unit signoff

unit: deps cosim
	$(PYTHON) -m pytest -q tests

signoff: deps cosim layout flow
	@for config in $(CONFIGS); do $(SIGNOFF) run -j $(JOBS) $$config || exit 1; done

# DESIGN RUNS OUTSIDE CI
CROSSINGS := ss_cold ff_cold fs_hot_lowvdd sf_hot ss_hot_bcs ff_hot_wcs

crossings: deps layout
	mkdir -p build/crossings
	rm -f build/crossings/missed
	for corner in $(CROSSINGS); do \
		for bench in path cmp div; do \
			$(SIGNOFF) sim bench/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings/$$bench.$$corner.log 2>&1 \
				|| echo "$$bench $$corner" >> build/crossings/missed; \
			cat build/crossings/$$bench.$$corner.log; \
		done; \
		$(SIGNOFF) sim bench/crossings.toml powerup --corner $$corner --samples 0 --at ramp=1u > build/crossings/powerup.$$corner.log 2>&1 \
			|| echo "powerup $$corner" >> build/crossings/missed; \
		cat build/crossings/powerup.$$corner.log; \
	done
	@if [ -s build/crossings/missed ]; then echo "crossings: runs that missed a row or failed (the path bench always misses the delay rows):"; cat build/crossings/missed; fi

# MP2's threshold moved in B's favour; schematic only, because the deck alters a schematic device
powerup-mp2: deps
	for corner in sf_cold fs_hot; do $(SIGNOFF) sim bench/crossings.toml powerup_mp2 --corner $$corner --samples 0 --schematic || exit 1; done

# TEST MODE AT A 3 NS TCLK PERIOD
# the transistor codes at tt beside the model's, in build/alias/codes.md
ALIAS_DUTIES := 0.5,0.4,0.3

alias-run: deps cosim layout
	mkdir -p build/alias
	$(SIGNOFF) sim bench/crossings.toml alias --corner tt --samples 0 --at duty=$(ALIAS_DUTIES) -j 3 --out build/alias/transistors > build/alias/transistors.log 2>&1 \
		|| { cat build/alias/transistors.log; exit 1; }
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/alias/model > build/alias/model.log 2>&1 \
		|| { cat build/alias/model.log; exit 1; }
	$(PYTHON) tools/alias_table.py build/alias/transistors build/alias/model/spec/model/tt/command.log > build/alias/codes.md
	cat build/alias/codes.md

fo4: deps
	for corner in ss_hot sf_cold; do $(SIGNOFF) sim $(CONFIG) fo4 --corner $$corner --samples 0 || exit 1; done

# DATASHEET PLOTS
# drawn from a finished signoff run into doc/, whose PNGs are committed
RUN ?= build/signoff/papshift

datasheet-plots:
	@$(PYTHON) -c "import numpy, matplotlib" 2> /dev/null || $(PYTHON) -m pip install --quiet numpy matplotlib
	$(PYTHON) tools/datasheet_plots.py $(RUN)

clean:
	rm -rf build

# TRANSFER SWEEP
# OUT's high time against DIN's at every corner, and the spread of dice at the tester's 40 % point
# against the DCD of the same mismatch samples in a finished signoff run (RUN), into build/transfer/sweep.md
TRANSFER_HIGHS := 400p,500p,600p,700p,800p,900p,1000p,1100p
ALL_CORNERS := tt,sf_cold,ss_hot,fs_hot,ff_hot

transfer: deps layout
	@test -d $(RUN)/spec/path || { echo "transfer: no path runs in $(RUN); run make signoff first" >&2; exit 1; }
	mkdir -p build/transfer
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(ALL_CORNERS) --samples 0 --at high=$(TRANSFER_HIGHS) -j $(JOBS) --out build/transfer/nominal > build/transfer/nominal.log 2>&1 \
		|| { cat build/transfer/nominal.log; exit 1; }
	@# the same default seed as the dcd row, so each sample meets its own DCD run
	$(SIGNOFF) sim $(CONFIG) transfer --corner $(ALL_CORNERS) --samples 16 --at high=800p -j $(JOBS) --out build/transfer/points > build/transfer/points.log 2>&1 \
		|| { cat build/transfer/points.log; exit 1; }
	@$(PYTHON) -c "import numpy, matplotlib" 2> /dev/null || $(PYTHON) -m pip install --quiet numpy matplotlib
	$(PYTHON) tools/transfer_sweep.py build/transfer/nominal build/transfer/points $(RUN) --plot doc/transfer.png > build/transfer/sweep.md
	cat build/transfer/sweep.md
