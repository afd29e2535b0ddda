# sagwake build and checks
SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

BUILD := build
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all venv netlists seq layout rules pictures plots flow stage unit check test frozen-without-dc ota-op crossings linearity model-speed supply-step-spread clean

all: venv netlists seq layout

# Python packages live in a venv, since the system python3 refuses pip
venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check numpy pytest klayout matplotlib
	touch $@

netlists: $(NETLISTS)

# Each netlist keeps the cell's own subcircuit only, since its children come from their own files.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc | venv
	@mkdir -p $(BUILD)/xschem/$* $(HOME)/.xschem
	$(XSCHEM) -o $(BUILD)/xschem/$* $< > $(BUILD)/xschem/$*/xschem.log 2>&1
	$(PYTHON) scripts/own_subckt.py $* $(BUILD)/xschem/$*/$*.spice > $@

# Sequencer, synthesised to the kit's standard cells and typed out as SPICE
STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
seq: $(BUILD)/seq/sagwake_seq.spice

$(BUILD)/seq/sagwake_seq.v: rtl/sagwake_seq.sv scripts/synth_seq.ys
	@mkdir -p $(BUILD)/seq
	cp $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(BUILD)/seq/typ.lib
	yosys -q -s scripts/synth_seq.ys -l $(BUILD)/seq/yosys.log > /dev/null

$(BUILD)/seq/sagwake_seq.spice: $(BUILD)/seq/sagwake_seq.v scripts/seq_spice.py | venv
	$(PYTHON) scripts/seq_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Drawn cells, GDS in build/ only
DRAWN := sagwake_ota sagwake_cmfb sagwake_switch sagwake_bias sagwake_caps sagwake_phase
GDS := $(DRAWN:%=$(BUILD)/gds/%.gds)
layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py
	@mkdir -p $(BUILD)/gds
	klayout -b -r $< > $(BUILD)/gds/$*.log 2>&1 || { cat $(BUILD)/gds/$*.log; exit 1; }

# LU.b and the wide-metal spaces, measured by the project's own script
rules: layout venv
	$(PYTHON) scripts/layout_rules.py $(GDS)

# Layout pictures for the layout note, committed
pictures: layout venv
	$(PYTHON) scripts/layout_png.py $(foreach cell,$(DRAWN),$(BUILD)/gds/$(cell).gds doc/$(cell)_layout.png)

# Datasheet curves at tt, committed. The run's verdict is left to make check, and the script refuses
# missing or partial data.
PLOT_RUN := signoff sim signoff/sagwake.toml stage stage4 loop noise noise4 psrr psrr4 --corner tt -j 2
plots: all
	-$(PLOT_RUN) --out $(BUILD)/signoff/plots
	$(PYTHON) scripts/datasheet_plots.py $(BUILD)/signoff/plots/spec --view extracted --run "$(PLOT_RUN)"

# Sequencer through the stock OpenROAD flow, by hand (the flow bench runs it in CI)
flow:
	bash flow/run_flow.sh

# Main job: the whole stage at the typical corner
stage: all
	signoff sim signoff/sagwake.toml stage --corner tt

unit: venv
	$(PYTHON) -m pytest -q tests

CELL_CONFIGS := $(filter-out signoff/sagwake.toml %.limits.toml,$(wildcard signoff/*.toml))

# Every configuration, each run whole, failing at the end if any failed. The drawn cells' own
# configurations are small, so they run one after another beside the stage's, with their
# reports printed after it. A report without its exit status fails.
check: all
	@mkdir -p $(BUILD)/check; rm -f $(BUILD)/check/*
	@( for config in $(CELL_CONFIGS); do name=$$(basename $$config .toml); \
	    signoff run $$config > $(BUILD)/check/$$name.log 2>&1; echo $$? > $(BUILD)/check/$$name.status; \
	  done ) & cells=$$!; \
	status=0; signoff run signoff/sagwake.toml || status=1; wait $$cells; \
	for config in $(CELL_CONFIGS); do name=$$(basename $$config .toml); \
	  cat $(BUILD)/check/$$name.log; \
	  [ "$$(cat $(BUILD)/check/$$name.status 2>/dev/null)" = 0 ] || { echo "check: $$name failed"; status=1; }; \
	done; exit $$status

test: unit rules check

# OTA operating-point tables for the OTA note, from the drawn OTA at three output points. The
# tables are collected in corner order, and a corner that failed leaves no table, so cat fails.
OTA_OP := $(BUILD)/ota_op
ota-op: all
	signoff sim signoff/sagwake.toml ota_op --corner tt,ss_cold,ff_hot -j 2 --out $(OTA_OP)
	cat $(foreach corner,tt ss_cold ff_hot,$(OTA_OP)/spec/ota_op/$(corner)/ota_op.rst) > $(OTA_OP)/ota_op_tables.rst
	cat $(OTA_OP)/ota_op_tables.rst

# Listed run outside CI: the amplify-phase testbenches without their DC helpers
frozen-without-dc: all
	bash tests/cases/frozen_without_dc.sh

# Record outside CI: each block's shortest testbench at the crossings of the ranges, failures too
CROSSINGS := ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_bcs,ff_hot_wcs,tt_bcs,tt_wcs,tt_vdda_low,tt_vddd_low
CROSSING_BENCHES := bias_start switch_ron phase caps ota_ac boost_loop loop stage stage4
CROSSING_VIEW :=
CROSSING_JOBS := 3
crossings: all
	@mkdir -p $(BUILD)/crossings
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/sagwake_crossings.toml $$bench --corner $(CROSSINGS) -j $(CROSSING_JOBS) $(CROSSING_VIEW) \
	    --out $(BUILD)/crossings/$$bench > $(BUILD)/crossings/$$bench.log 2>&1 || status=1; \
	  cat $(BUILD)/crossings/$$bench.log; \
	done; exit $$status

# Record outside CI: gain error and integral nonlinearity, a fine sweep through the model and the
# model bench's points on transistors, at every corner
linearity: all
	signoff sim signoff/sagwake.toml linearity --corner tt,ss_cold,ff_hot -j 3 --out $(BUILD)/linearity

# Record outside CI: the supply-step testbench on 30 mismatch samples at tt, for the CMFB note
supply-step-spread: all
	signoff sim records/sagwake_supply_spread.toml supply_step --corner tt --samples 30 -j 4 --out $(BUILD)/supply_step_spread

# Record outside CI: the model's run time over 1 ms of conversions, in Icarus and in Verilator
model-speed: venv
	$(PYTHON) scripts/model_speed.py --out $(BUILD)/model_speed

clean:
	rm -rf $(BUILD)
