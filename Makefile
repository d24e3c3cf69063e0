IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build
VENV     := $(BUILD)/venv

.PHONY: all rtl venv test convert array cells design crossings tables netlists gds picture model model-check \
        model-bench agreement noise-goal core core-budget leaves-compare fault-run offset-split xtrtol-comparison logic-bench flow plots clean

all: rtl gds

# logic for d_cosim
rtl: $(BUILD)/rtl/baira_sar.vvp

$(BUILD)/rtl/baira_sar.vvp: rtl/baira_sar.sv
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $<

# real-number model under icarus, as run_model.py builds it
MODEL_SOURCES := rtl/baira_sar.sv model/baira_analog_model.sv model/baira_model.sv model/baira_model_tb.sv
MODEL_PARAMS  ?= tests/cases/model_params_nominal.txt
MODEL_CHECK   := $(BUILD)/model/check

model: $(BUILD)/model/baira_model.vvp

$(BUILD)/model/baira_model.vvp: $(MODEL_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s baira_model_tb -o $@ $^

# the model bench's forced sines, code density and overlap record on MODEL_PARAMS, outside sign-off
model-check:
	$(PYTHON) benches/model_bench.py --params $(MODEL_PARAMS) --out $(MODEL_CHECK)

# model bench and agreement at one corner of signoff/baira.toml, e.g.
# make model-bench CORNER=fast_hot SAMPLES=8
CORNER  ?= typical
SAMPLES ?= 0

model-bench: rtl gds
	signoff sim signoff/baira.toml model --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) \
		--out $(BUILD)/model-bench/$(CORNER)

agreement: rtl gds
	signoff sim signoff/baira.toml agreement --corner $(CORNER) --out $(BUILD)/agreement/$(CORNER)

# the band-limit fault's check on this tree: noise estimate at fast_hot against the 74 dB goal
noise-goal: rtl gds
	$(PYTHON) benches/noise_estimate.py --goal

# one planted fault in a patched copy of the committed tree, its cell redrawn, e.g.
# make fault-run FAULT=bias_switch_left_out FAULT_CELL=baira_bias \
#     FAULT_RUN="signoff sim signoff/baira.toml powerdown --corner fast_hot"
FAULT      ?= preamp_band_limit_left_out
FAULT_CELL ?= baira_preamp
FAULT_RUN  ?= $(PYTHON) benches/noise_estimate.py --goal
FAULT_TREE := $(BUILD)/fault/$(FAULT)

fault-run: venv rtl gds
	rm -rf $(FAULT_TREE) && mkdir -p $(FAULT_TREE)/build
	git archive HEAD | tar -x -C $(FAULT_TREE)
	cp -r $(BUILD)/gds $(BUILD)/rtl $(FAULT_TREE)/build/ && ln -s $(abspath $(VENV)) $(FAULT_TREE)/build/venv
	cd $(FAULT_TREE) && patch -p1 < tests/faults/$(FAULT).patch && $(MAKE) core LEAF=$(FAULT_CELL) VENV=build/venv
	cd $(FAULT_TREE) && $(FAULT_RUN)

# every judged figure of the converter decks at trtol 1 and at xtrtol 7, for the run time page
XTRTOL  := $(BUILD)/xtrtol
COMPARE := convert_typical convert offset powerdown agreement comparator logic flow

# the converter's offset with and without the switches' mismatch, on the same comparator draws
offset-split: venv rtl gds
	$(PYTHON) doc/offset_split.py --work $(BUILD)/offset-split --samples 8 --jobs $(JOBS)

xtrtol-comparison: venv rtl gds
	rm -rf $(XTRTOL)
	for tree in trtol1 xtrtol7; do \
		mkdir -p $(XTRTOL)/$$tree/build && git archive HEAD | tar -x -C $(XTRTOL)/$$tree && \
		cp -r $(BUILD)/gds $(BUILD)/rtl $(XTRTOL)/$$tree/build/ && \
		ln -s $(abspath $(VENV)) $(XTRTOL)/$$tree/build/venv || exit 1; done
	sed -i '/^set xtrtol=7$$/d' $(XTRTOL)/trtol1/benches/*.sp
	for tree in trtol1 xtrtol7; do \
		(cd $(XTRTOL)/$$tree && signoff run signoff/baira.toml --only spec -j $(JOBS) > run.log) & done; wait
	$(VENV)/bin/python doc/compare_runs.py $(XTRTOL)/trtol1/build/signoff/baira/spec \
		$(XTRTOL)/xtrtol7/build/signoff/baira/spec --benches $(COMPARE) --csv doc/truncation_tolerance.csv \
		--names "converter decks at trtol 1 (first) against xtrtol 7 (second)"

# python packages
venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# drawn cells
BITSWITCHES := $(foreach units,256 128 64 32 16 8 4 2 1,baira_bitswitch_u$(units))
LEAVES := baira_cdac baira_preamp baira_latch baira_bias baira_sampler baira_nonoverlap baira_refsel \
          $(BITSWITCHES)
DRAWN := $(LEAVES) baira_analog
GDS   := $(DRAWN:%=$(BUILD)/gds/%.gds)

gds: $(GDS)

# the command that draws one cell into its GDS; the bitswitch sizes share one script
draw = $(VENV)/bin/python $(if $(filter baira_bitswitch_%,$(1)),layout/baira_bitswitch.py --cell $(1),layout/$(1).py) \
	--out $(BUILD)/gds/$(1).gds

# the core holds copies of its leaves, so it is redrawn after any of them
$(BUILD)/gds/baira_analog.gds: layout/baira_analog.py layout/kit.py $(LEAVES:%=$(BUILD)/gds/%.gds)
	$(call draw,baira_analog)

# one leaf redrawn and then the core, whatever the files' times; a fault's build step,
# e.g. make core LEAF=baira_bias (a bitswitch size as LEAF=baira_bitswitch_u256)
LEAF ?=
core:
	$(if $(LEAF),$(call draw,$(LEAF)))
	$(call draw,baira_analog)

$(BUILD)/gds/baira_cdac.gds: layout/baira_cdac.py $(VENV)/.installed
	$(call draw,baira_cdac)

$(BUILD)/gds/baira_bitswitch_%.gds: layout/baira_bitswitch.py layout/kit.py spice/bitswitch_netlist.py \
		sizing/tables/bitswitch_groups.csv \
		$(VENV)/.installed
	$(call draw,baira_bitswitch_$*)

$(BUILD)/gds/%.gds: layout/%.py layout/kit.py $(VENV)/.installed
	$(call draw,$*)

# drc, lvs and the extracted weights of the array, as in ci
array: venv gds
	signoff run signoff/cdac.toml

# drc, lvs, extraction and the rows of each drawn leaf and of the core, as in ci
CELL_CONFIGS := preamp latch bias sampler nonoverlap refsel bitswitch analog

cells: venv gds
	for config in $(CELL_CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

# pictures of the drawn cells for their documents, committed
DEVICE_LAYERS := NWell Activ GatPoly PolyRes Metal1 Metal2 Metal3 MIM
CORE_LAYERS   := Metal2 Metal3 Metal4 Metal5 TopMetal2

# the bitswitch sizes share one floorplan, so the largest stands for them
PICTURED := $(filter-out baira_cdac baira_analog $(BITSWITCHES),$(DRAWN)) baira_bitswitch_u256

picture: gds
	$(VENV)/bin/python layout/render.py $(BUILD)/gds/baira_cdac.gds doc/baira_cdac.png
	$(VENV)/bin/python layout/render.py $(BUILD)/gds/baira_analog.gds doc/baira_analog.png --size 600 \
		--layers "$(CORE_LAYERS)"
	for cell in $(PICTURED); do \
		$(VENV)/bin/python layout/render.py $(BUILD)/gds/$$cell.gds doc/$$cell.png --size 400 \
			--layers "$(DEVICE_LAYERS)" || exit 1; done

# tests
test: venv rtl gds
	$(VENV)/bin/python -m pytest -q tests
	for gds in $(GDS); do $(VENV)/bin/python layout/rules.py $$gds || exit 1; done
	yosys -q -p "read_slang rtl/baira_sar.sv; synth -top baira_sar; check -assert"

# reset test and the self-checking bench around the model, in icarus
logic-bench:
	$(PYTHON) benches/logic.py --out $(BUILD)/logic

# stock openroad flow on the logic, then slow and fast timing
flow:
	$(PYTHON) flow/run.py --work $(BUILD)/flow

# datasheet results table and curves from the sign-off run under RUN, and the wake-up design deck
RUN       ?= $(BUILD)/signoff/baira
MODEL_RUN := $(RUN)/spec/model/typical
WAKE_RUN  := $(BUILD)/design/wake_waveform-typical

RUN_NAME  ?= signoff run signoff/baira.toml under $(RUN)

plots: venv rtl gds
	$(PYTHON) doc/results_table.py $(RUN)/spec/table.md doc/datasheet_results.inc --run "$(RUN_NAME)"
	$(VENV)/bin/python doc/plot_curves.py linearity $(MODEL_RUN)/code_density.csv \
		doc/baira_linearity.png --title "model bench, typical, 100,000 conversions a range"
	$(VENV)/bin/python doc/plot_curves.py transfer $(MODEL_RUN)/model_params.txt \
		doc/baira_transfer.png --workdir $(BUILD)/plots --title "model, noise off, typical parameters of $(RUN_NAME)"
	signoff sim $(DESIGN) wake_waveform --corner typical --out $(WAKE_RUN)
	$(VENV)/bin/python doc/plot_curves.py wake $(WAKE_RUN)/spec/wake_waveform/typical/wake.txt \
		doc/baira_wake.png --title "wake_waveform, typical, analog core extracted"

# eight inputs at typical, codes and power
convert: venv rtl gds
	signoff sim signoff/baira.toml convert_typical --corner typical
	@cat $(BUILD)/signoff/baira.sim.convert_typical/spec/convert_typical/typical/post.log

# design decks of design/baira_design.toml, outside sign-off
DESIGN           := design/baira_design.toml
CROSSINGS        := slow_cold_typical_passives,fast_hot_low_supply,slow_fast_passives,fast_slow_passives
CROSSING_BENCHES ?= preamp_noise latch_delay bias_wake comparator logic_cosim dac_settling offset powerdown
JOBS             ?= 2

# one deck at one corner, e.g. make design DECK=latch_delay CORNER=slow_cold
design: venv rtl gds
	@test -n "$(DECK)" && test -n "$(CORNER)" || { echo "make design needs DECK and CORNER"; exit 2; }
	signoff sim $(DESIGN) $(DECK) --corner $(CORNER) --out $(BUILD)/design/$(DECK)-$(CORNER)

# each block's shortest bench once at the four crossings
crossings: venv rtl gds
	signoff sim $(DESIGN) $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out $(BUILD)/design/crossings

# generated sources, rerun by hand after a change of kit or sizing
tables: venv gds
	$(VENV)/bin/python sizing/gmid.py
	$(VENV)/bin/python sizing/logic_delay.py
	signoff extract signoff/cdac.toml baira_cdac
	$(VENV)/bin/python sizing/array_wiring.py
	$(VENV)/bin/python sizing/switches.py

# wires between the core's cells from its extraction less its leaves', for the core's page
CORE_CELLS := baira_analog $(LEAVES)

core-budget: venv gds
	signoff extract signoff/analog.toml $(CORE_CELLS)
	$(VENV)/bin/python sizing/core_wiring.py

# one bench on the core's extraction and, side by side, on its leaves with the wires
# between them left out (a copy of the configuration without the core), e.g.
# make leaves-compare BENCH=offset CORNER=typical SAMPLES=4
BENCH   ?= offset
COMPARE := $(BUILD)/leaves-compare

leaves-compare: venv rtl gds
	rm -rf $(COMPARE) && mkdir -p $(COMPARE)
	sed 's/"baira_analog", //' signoff/baira.toml > $(COMPARE)/leaves.toml
	signoff sim signoff/baira.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES) -j 4 \
		--out $(COMPARE)/core > $(COMPARE)/core.log & \
	signoff sim $(COMPARE)/leaves.toml $(BENCH) --corner $(CORNER) --samples $(SAMPLES) -j 4 \
		--out $(COMPARE)/leaves > $(COMPARE)/leaves.log; wait
	tail -n 3 $(COMPARE)/core.log $(COMPARE)/leaves.log

# schematics of the array and of the bitswitch sizes for LVS
netlists:
	$(PYTHON) spice/cdac_netlist.py
	$(PYTHON) spice/bitswitch_netlist.py

clean:
	rm -rf $(BUILD)
