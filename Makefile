IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
VENV     := $(BUILD)/venv

.PHONY: all rtl venv test convert tables cdac gds picture clean

all: rtl gds

# logic for d_cosim
rtl: $(BUILD)/rtl/baira_sar.vvp

$(BUILD)/rtl/baira_sar.vvp: rtl/baira_sar.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# python packages
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# array layout
gds: $(BUILD)/gds/baira_cdac.gds

$(BUILD)/gds/baira_cdac.gds: layout/baira_cdac.py $(VENV)/.installed
	$(VENV)/bin/python layout/baira_cdac.py --out $@

# picture of the array for its document, committed
picture: $(BUILD)/gds/baira_cdac.gds
	$(VENV)/bin/python layout/render.py $< doc/baira_cdac.png

# tests
test: venv rtl gds
	$(VENV)/bin/python -m pytest -q tests
	$(VENV)/bin/python layout/rules.py $(BUILD)/gds/baira_cdac.gds
	yosys -q -p "read_slang rtl/baira_sar.sv; synth -top baira_sar; check -assert"

# eight inputs at typical, codes and power
convert: venv rtl
	signoff sim signoff/baira.toml convert_typical --corner typical
	@cat $(BUILD)/signoff/baira.sim.convert_typical/spec/convert_typical/typical/post.log

# generated sources, rerun by hand after a change of kit or sizing
tables: venv
	$(VENV)/bin/python sizing/gmid.py
	$(VENV)/bin/python sizing/logic_delay.py
	$(VENV)/bin/python sizing/switches.py

# schematic of the array for LVS
cdac:
	$(PYTHON) spice/cdac_netlist.py

clean:
	rm -rf $(BUILD)
