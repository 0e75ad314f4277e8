PYTHON ?= python3
BUILD := build

RTL := rtl/sar_ctrl.sv rtl/sar_cosim.sv
COSIM := $(BUILD)/rtl/sar_cosim.vvp

.PHONY: all rtl adc_dc test ci clean

all: rtl

rtl: $(COSIM)

$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s sar_cosim $(RTL)

adc_dc: rtl
	signoff sim signoff/pitsa.toml adc_dc --corner tt --samples 0

test: rtl
	$(PYTHON) -m unittest discover -s tests -v

ci:
	bash .ci/run

clean:
	rm -rf $(BUILD)
