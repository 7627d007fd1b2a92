# rimsar build and checks

PYTHON ?= python3
CONFIG := signoff/rimsar.toml
JOBS ?= $(shell nproc)
LEVELS_RUN := build/signoff/rimsar.sim.adc_levels/spec/adc_levels/tt

.PHONY: all setup rtl synth decks levels test pytest signoff clean

all: levels

# install what the scripts import
setup: build/.setup
build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# build the logic for co-simulation and for the power bench
rtl: build/rimsar_sar_cosim.vvp
build/rimsar_sar_cosim.vvp: rtl/rimsar_sar_cosim.sv rtl/rimsar_sar.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/rimsar_sar_cosim.sv rtl/rimsar_sar.sv

synth: build/rimsar_sar.spice
build/rimsar_sar.v: rtl/rimsar_sar.sv scripts/synth.tcl
	mkdir -p build
	yosys -q -l build/synth.log -c scripts/synth.tcl
build/rimsar_sar.spice: build/rimsar_sar.v scripts/gate_spice.py
	$(PYTHON) scripts/gate_spice.py build/rimsar_sar.v $@

# regenerate the generated netlists and decks
decks:
	$(PYTHON) scripts/gen_drivers.py
	$(PYTHON) scripts/gen_adc_decks.py

# convert the 16 levels at the typical corner
levels: setup rtl
	signoff sim $(CONFIG) adc_levels --corner tt
	@echo "codes of the 16 levels (level_v code):"
	@cat $(LEVELS_RUN)/codes.txt

test: setup rtl synth pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run -j $(JOBS) $(CONFIG)

clean:
	rm -rf build
