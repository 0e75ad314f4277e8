PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD := build
SHELL := bash
.SHELLFLAGS := -o pipefail -c

RTL := rtl/sar_ctrl.sv rtl/sg13g2_lgcp_1.sv rtl/sg13g2_inv_1.sv rtl/sar_cosim.sv
COSIM := $(BUILD)/rtl/sar_cosim.vvp
DRAWN := cdac_half bootstrap_sw preamp strongarm cdac_driver xl_reset decap
GDS := $(DRAWN:%=$(BUILD)/gds/%.gds)

.PHONY: all rtl gds rules adc_dc crossings mismatch plots test ci clean

all: rtl gds

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sar_cosim $(RTL)

# LAYOUTS
# One klayout.db script a drawn block
gds: $(GDS)

blocks/ca_sizing.txt: blocks/ca_sizing.py
	$(PYTHON) blocks/ca_sizing.py > $@

$(BUILD)/gds/cdac_half.gds: blocks/ca_sizing.txt

$(BUILD)/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) $< $@

# CONTROLLER FLOW
-include flow/flow.mk

rules: $(GDS)
	$(PYTHON_EXE) layout/check_rules.py $(GDS)

adc_dc: rtl gds
	signoff sim signoff/pitsa.toml adc_dc --corner tt --samples 0

# RUNS OUTSIDE CI
# Each block's shortest bench at the crossings of the supply, temperature and
# passive ranges, and the converter over 30 mismatch seeds at tt.
CROSSING_BENCHES := bootstrap comparator driver cdac_ac
CROSSING_CORNERS := slow_cold_high_supply,fast_hot_low_supply,slow_cold_fast_passives,fast_hot_slow_passives
JOBS ?= 4

crossings: rtl gds
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		-j $(JOBS) --out $(BUILD)/crossings | tee $(BUILD)/crossings.log
	$(PYTHON) scripts/crossings_tables.py $(BUILD)/crossings.log > $(BUILD)/crossings_tables.md

mismatch: rtl gds
	signoff sim signoff/mismatch/mismatch.toml adc_dc comparator --corner tt --samples 30 -j $(JOBS) \
		--out $(BUILD)/mismatch | tee $(BUILD)/mismatch.log
	$(PYTHON) scripts/mismatch_summary.py $(BUILD)/mismatch/spec | tee $(BUILD)/mismatch_summary.md

# DATASHEET PLOTS
# From the last whole sign-off run. matplotlib goes into a virtual environment of
# its own, because the machines carry none.
PLOT_RUN ?= $(BUILD)/signoff/pitsa
PLOT_ENV := $(BUILD)/plotenv

$(PLOT_ENV)/.installed:
	python3 -m venv $(PLOT_ENV)
	$(PLOT_ENV)/bin/pip install --quiet matplotlib
	touch $@

plots: $(PLOT_ENV)/.installed $(GDS)
	$(PLOT_ENV)/bin/python scripts/plots.py $(PLOT_RUN) doc/plots
	for cell in $(DRAWN); do \
		$(PYTHON_EXE) scripts/layout_png.py $(BUILD)/gds/$$cell.gds doc/plots/$$cell.png || exit 1; \
	done

test: rtl
	$(PYTHON) -m unittest discover -s tests -v

ci:
	bash .ci/run

clean:
	rm -rf $(BUILD)
