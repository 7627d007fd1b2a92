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

# run the SAR logic's testbench and its reset test, on the RTL and the netlist
.PHONY: logic
logic: setup flow
	$(PYTHON) scripts/logic_bench.py
	$(PYTHON) scripts/logic_reset.py

# build the comparator's layouts into build/layout, children first
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	$(MAGIC) layout/rimsar_latch.tcl
	$(MAGIC) layout/rimsar_preamp.tcl
	$(MAGIC) layout/rimsar_comparator.tcl

# draw the comparator's layout and its decision time against input into doc/plots
plots: setup layout
	$(PYTHON_EXE) scripts/plot_layout.py build/layout/rimsar_comparator.gds doc/plots/comparator_layout.png
	$(PYTHON) scripts/plot_decision.py doc/plots/decision_time.png

# run each block's shortest bench at the crossings and write doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py

clean:
	rm -rf build

# long model records, outside CI
# Each record file comes from one adc_model run at its corner; the scripts read it.
MODEL_RUNS := build/model_runs
MODEL_CORNERS := tt ss_cold ff_hot ff_hot_1v5
MODEL_SOURCES := scripts/adc_model.py scripts/gen_adc_decks.py scripts/input_path.py \
	$(wildcard model/*.py) $(wildcard netlist/*.spice) \
	build/rimsar_sar_cosim.vvp build/layout/rimsar_comparator.gds

.PHONY: model-density model-spectrum model-corners model-records model-plots

build/layout/rimsar_comparator.gds: $(wildcard layout/*.tcl)
	$(MAKE) layout

# Away from tt, signoff sim exits 1 because model_agreement, a row of tt, finds no
# figure there, so the record decides: --out empties the run folder first, and the
# bench writes its record only when every block run and the model have finished.
$(MODEL_RUNS)/%.json: $(MODEL_SOURCES) build/.setup
	-signoff sim $(CONFIG) adc_model --corner $* --out $(MODEL_RUNS)/$*
	cp $(MODEL_RUNS)/$*/spec/adc_model/$*/adc_model.json $@

model-density: $(MODEL_RUNS)/ss_cold.json
	$(PYTHON) scripts/model_records.py density $<

model-spectrum: $(MODEL_RUNS)/ss_cold.json
	$(PYTHON) scripts/model_records.py spectrum $<

# The second table puts comp_noise's .noise estimate at tt (0.470 mV rms) in place of
# equation 14's noise, which counts the input pair alone.
model-corners: $(foreach corner,$(MODEL_CORNERS),$(MODEL_RUNS)/$(corner).json)
	$(PYTHON) scripts/model_records.py corners $^
	$(PYTHON) scripts/model_records.py corners $^ --comparator-noise-mv 0.470

model-records: model-density model-spectrum model-corners


# transistor sines for the datasheet, outside CI
# Each run converts the 64-sample sine on four cores; ADC_SINE_CYCLES sets its frequency
# (7 cycles is 0.109 of the rate, 31 is 0.484). As with the model runs, the record decides.
SINE_RUNS := build/sine_runs
SINE_CASES := tt_7 tt_31 ss_cold_7 ss_cold_31
SINE_SOURCES := scripts/adc_sine.py scripts/gen_adc_decks.py $(wildcard netlist/*.spice) \
	build/rimsar_sar_cosim.vvp build/layout/rimsar_comparator.gds

.PHONY: sine-records

$(SINE_RUNS)/%.json: $(SINE_SOURCES) build/.setup
	-ADC_SINE_CYCLES=$(lastword $(subst _, ,$*)) signoff sim $(CONFIG) adc_sine \
	    --corner $(patsubst %_$(lastword $(subst _, ,$*)),%,$*) --out $(SINE_RUNS)/$*
	cp $(SINE_RUNS)/$*/spec/adc_sine/$(patsubst %_$(lastword $(subst _, ,$*)),%,$*)/adc_sine.json $@

sine-records: $(foreach case,$(SINE_CASES),$(SINE_RUNS)/$(case).json)
	$(PYTHON) scripts/sine_records.py $^

# draw the model's spectrum, DNL and INL at ss_cold, and its SNDR against frequency at tt
# and ss_cold with the transistor sines, into doc/plots
model-plots: $(MODEL_RUNS)/ss_cold.json $(MODEL_RUNS)/tt.json $(foreach case,$(SINE_CASES),$(SINE_RUNS)/$(case).json)
	$(PYTHON) scripts/plot_model.py $< doc/plots --frequency $(MODEL_RUNS)/tt.json \
	    --sines $(foreach case,$(SINE_CASES),$(SINE_RUNS)/$(case).json)
