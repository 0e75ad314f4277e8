PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD := build

RTL := rtl/sar_ctrl.sv rtl/sar_cosim.sv
COSIM := $(BUILD)/rtl/sar_cosim.vvp
GDS := $(BUILD)/gds/cdac_half.gds

.PHONY: all rtl gds rules adc_dc test ci clean

all: rtl gds

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sar_cosim $(RTL)

# DAC ARRAY
gds: $(GDS)

blocks/ca_sizing.txt: blocks/ca_sizing.py
	$(PYTHON) blocks/ca_sizing.py > $@

$(GDS): layout/cdac_half.py blocks/ca_sizing.txt
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/cdac_half.py $@

rules: $(GDS)
	$(PYTHON_EXE) layout/check_rules.py $(GDS)

adc_dc: rtl gds
	signoff sim signoff/pitsa.toml adc_dc --corner tt --samples 0

test: rtl
	$(PYTHON) -m unittest discover -s tests -v

ci:
	bash .ci/run

clean:
	rm -rf $(BUILD)
