# Plasar build and test targets

BUILD := build
PDK_ROOT ?= /opt/pdk
NGSPICE ?= ngspice
IVERILOG ?= iverilog
VVP ?= vvp

LOGIC_RTL := rtl/sar_ctrl.sv rtl/sar_logic.sv
LOGIC_OBJ := $(BUILD)/sar_logic_obj_dir

.PHONY: all logic logic-bench cells layout layout-png conv crossings flow agree-trace carry-trace datasheet test signoff clean python-deps

all: logic cells layout

# d_cosim library
# vlnggen names the library after the first argument that ends in .v, so the
# wrapper is copied under that name. It writes its objects to the current
# folder and exits with status 0 on errors, hence the check for the result.
logic: $(BUILD)/sar_logic.so

$(BUILD)/sar_logic.so: $(LOGIC_RTL)
	mkdir -p $(BUILD)
	rm -rf $@ $(LOGIC_OBJ) $(BUILD)/sar_logic.v
	cp rtl/sar_logic.sv $(BUILD)/sar_logic.v
	cd $(BUILD) && $(NGSPICE) vlnggen -- --top-module sar_logic sar_logic.v ../rtl/sar_ctrl.sv > sar_logic.log 2>&1 \
	  || { cat sar_logic.log; exit 1; }
	test -f $@ || { cat $(BUILD)/sar_logic.log; exit 1; }

# Icarus testbench
logic-bench: $(BUILD)/logic_bench/tb_sar_ctrl.vvp
	@cd $(BUILD)/logic_bench && $(VVP) -n tb_sar_ctrl.vvp > tb_sar_ctrl.log 2>&1 \
	  || { cat tb_sar_ctrl.log; exit 1; }
	@grep -m1 '^failures = [0-9][0-9]*$$' $(BUILD)/logic_bench/tb_sar_ctrl.log \
	  || { cat $(BUILD)/logic_bench/tb_sar_ctrl.log; exit 1; }

$(BUILD)/logic_bench/tb_sar_ctrl.vvp: tests/logic/tb_sar_ctrl.sv rtl/sar_ctrl.sv
	@mkdir -p $(BUILD)/logic_bench
	@$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ tests/logic/tb_sar_ctrl.sv rtl/sar_ctrl.sv \
	  > $(BUILD)/logic_bench/compile.log 2>&1 || { cat $(BUILD)/logic_bench/compile.log; exit 1; }

clean:
	rm -rf $(BUILD)/sar_logic.so $(BUILD)/sar_logic.v $(BUILD)/sar_logic.log $(LOGIC_OBJ) $(BUILD)/logic_bench $(BUILD)/cells

# SAR logic as kit cells, for the power testbench
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CELLS := $(BUILD)/cells

cells: $(CELLS)/sar_io_cells.spice

$(CELLS)/sar_ctrl.json: rtl/sar_ctrl.sv scripts/synth_logic.ys
	mkdir -p $(CELLS)
	cp $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib $(CELLS)/typ.lib
	yosys -q -l $(CELLS)/synth.log scripts/synth_logic.ys

$(CELLS)/sar_io_cells.spice: $(CELLS)/sar_ctrl.json ip/sar_io.spice scripts/cells_netlist.py
	python3 scripts/cells_netlist.py $< $(KIT_CELLS)/spice/sg13g2_stdcell.spice ip/sar_io.spice $@

# DAC array GDS, and its picture for the docs
layout: $(BUILD)/layout/dac_array.gds

$(BUILD)/layout/dac_array.gds: layout/dac_array.py scripts/gen_dac_array.py
	python3 layout/dac_array.py $@

layout-png: $(BUILD)/layout/dac_array.gds layout/plot_array.py
	python3 layout/plot_array.py $< doc/dac_array.png

# Main job: the converter at typical, one code per conversion
conv: logic layout
	signoff sim signoff/plasar.toml conv --corner typ --samples 0 --out $(BUILD)/conv
	@cat $(BUILD)/conv/spec/conv/typ/post.log

# SAR logic through the stock OpenROAD flow, into build/flow (doc/flow.rst)
flow:
	flow/run.sh && python3 scripts/flow_report.py $(BUILD)/flow

# Datasheet plots from the last sign-off run (make signoff) and the logic in Icarus
SIGNOFF_RUN := $(BUILD)/signoff/plasar/spec

datasheet: python-deps layout
	python3 scripts/datasheet_plots.py --model $(SIGNOFF_RUN)/model/slow_hot/model.json \
	  --values $(SIGNOFF_RUN)/values.csv --gds $(BUILD)/layout/dac_array.gds --out doc --work $(BUILD)/datasheet

# The 64 to 65 transition at fast_hot against the model, outside CI (doc/model.rst)
agree-trace: logic layout
	signoff sim signoff/plasar.toml agree --corner fast_hot --out $(BUILD)/agree_fast_hot
	SIGNOFF_VREF=0.9 SIGNOFF_CORNER=fast_hot python3 -m model.agree --code 65 \
	  --header $(BUILD)/agree_fast_hot/spec/agree/fast_hot/header.spice \
	  --netlist $(BUILD)/agree_fast_hot/spec/agree/fast_hot/cells.spice --out $(BUILD)/agree_trace_65

# Every carry of bits 9 to 6 at every corner against the model, outside CI
# (doc/model.rst). A corner whose search fails still leaves its other rows.
TRACE_CORNERS := typ slow_hot slow_cold fast_hot fast_cold

carry-trace: logic layout
	@status=0; for corner in $(TRACE_CORNERS); do \
	  rm -rf $(BUILD)/carry_trace/$$corner; \
	  signoff sim signoff/plasar.toml carry_trace --corner $$corner --samples 0 --out $(BUILD)/carry_trace/$$corner \
	    || status=1; \
	done; \
	python3 -m model.carry_trace --collect $(BUILD)/carry_trace || status=1; exit $$status

# Block benches at the crossings of the ranges, outside CI (doc/crossings.rst)
crossings: logic
	signoff run crossings/plasar_crossings.toml

# Python packages that the scripts and tests import
PYTHON_PACKAGES := pytest gdstk numpy scipy matplotlib pillow klayout

python-deps:
	@python3 -c 'import pytest, gdstk, numpy, scipy, matplotlib, PIL, klayout.db' 2>/dev/null \
	  || python3 -m pip install --quiet --disable-pip-version-check --no-cache-dir $(PYTHON_PACKAGES)

# Tests: the measurement scripts, then sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: logic cells python-deps layout
	python3 -m pytest -q tests
	$(MAKE) signoff

signoff: logic cells layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep .; exit $$status
