# rimsar build and checks

PYTHON ?= python3
CONFIG := signoff/rimsar.toml
CELL_CONFIGS := signoff/rimsar_preamp.toml signoff/rimsar_latch.toml signoff/rimsar_comparator.toml
JOBS ?= $(shell nproc)
LEVELS_RUN := build/signoff/rimsar.sim.adc_levels/spec/adc_levels/tt

.PHONY: all setup rtl flow decks levels test pytest signoff crossings layout plots clean

all: levels

# install what the scripts import
setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# build the logic for co-simulation
rtl: build/rimsar_sar_cosim.vvp
build/rimsar_sar_cosim.vvp: rtl/rimsar_sar_cosim.sv rtl/rimsar_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/rimsar_sar_cosim.sv rtl/rimsar_sar.sv

# route the logic with the stock flow, print its figures and write its netlist for the power bench
flow:
	flow/run.sh

# regenerate the generated netlists and decks
decks:
	$(PYTHON) scripts/gen_drivers.py
	$(PYTHON) scripts/gen_adc_decks.py

# convert the 16 levels at the typical corner
levels: setup rtl layout
	signoff sim $(CONFIG) adc_levels --corner tt
	@echo "codes of the 16 levels (level_v code):"
	@cat $(LEVELS_RUN)/codes.txt

test: setup rtl flow layout pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# sign off the drawn cells beside the converter, one core each, and fail if any run fails
signoff:
	mkdir -p build/logs
	@for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    (signoff run -j 1 $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; \
	status=0; \
	signoff run -j $(JOBS) $(CONFIG) || status=1; \
	wait; \
	for config in $(CELL_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config:"; \
	    cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	exit $$status

# build the comparator's layouts into build/layout, children first
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	$(MAGIC) layout/rimsar_latch.tcl
	$(MAGIC) layout/rimsar_preamp.tcl
	$(MAGIC) layout/rimsar_comparator.tcl

# draw the comparator's layout into doc/plots
plots: layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/rimsar_comparator.gds doc/plots/comparator_layout.png

# run each block's shortest bench at the crossings and write doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build
