# bucket-lockin build and test

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := preamp mixer lpf bias outbuf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LVS_NETLISTS := $(CELLS:%=build/netlist/lvs/%.spice)
DRAWN := lpf bias outbuf
LAYOUTS := $(DRAWN:%=build/layout/%.mag)
MERGED := $(DRAWN:%=build/merged/%.spice)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layouts layout-png demo test pytest signoff pd-pulse clk-start phase phase-edges crossings cpu-time clean

all: netlists layouts ctrl

netlists: $(NETLISTS) $(LVS_NETLISTS)

layouts: $(LAYOUTS) $(MERGED)

# netlist one leaf cell as a subcircuit
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# netlist without wire-load estimates, for LVS
build/netlist/lvs/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' -o $(@D) $<
	@test -s $@

# draw one cell from its layout script; Magic writes the device cells beside it
build/layout/%.mag: design/%_layout.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null
	@test -s $@

# extract one drawn cell and merge its parallel units, the netlist that lockin simulates
build/merged/%.spice: build/layout/%.mag build/netlist/lvs/%.spice
	@mkdir -p $(@D)
	signoff extract signoff/core.toml $*
	$(PYTHON) scripts/merge_extracted.py build/extracted/$*.spice $@

# chain at tt, its figures printed
demo: netlists layouts ctrl
	signoff sim signoff/lockin.toml chain --corner tt

# 100 us power-down pulse during conversion, at tt
pd-pulse: netlists layouts ctrl
	signoff sim signoff/lockin.toml pd_pulse --corner tt

# offset started with clk high against clk low, at tt
clk-start: netlists layouts
	signoff sim signoff/lockin.toml clk_start --corner tt

# gain against tone delay and the window inside the typical limits, at tt
phase: netlists layouts
	signoff sim signoff/lockin.toml phase --corner tt

# gain against the delay of each edge of the tone alone, and each edge's window, at tt
phase-edges: netlists layouts
	signoff sim signoff/lockin.toml phase --corner tt --at edges=1 --out build/sim/phase_edges

# each block's short benches and the whole chain at the crossings
CROSSINGS := ss_high_vdd,ff_low_vdd,ss_bcs,ff_wcs
crossings: netlists layouts ctrl
	signoff sim signoff/crossings/crossings.toml lpf_ac stability noise chain --corner $(CROSSINGS) --out build/crossings -j 4

# layout plots of the drawn cells, from the GDS that the extraction writes
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: layouts
	signoff extract signoff/core.toml $(DRAWN)
	@mkdir -p doc/img
	@for cell in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) scripts/layout_png.py build/extracted/$$cell.gds doc/img/$${cell}_layout.png || exit $$?; \
	done

# CPU time of each whole-chain bench at tt, one ngspice thread each
WHOLE_CHAIN := chain wake offset clk_start pd_pulse
cpu-time: netlists layouts ctrl
	@for bench in $(WHOLE_CHAIN); do \
	  /usr/bin/time -f "$$bench: %U s user, %e s wall" signoff sim signoff/lockin.toml $$bench --corner tt >/dev/null || exit $$?; \
	done

# measurement scripts' own tests
pytest:
	$(PYTHON) -m pytest -v tests

# every configuration, whole
signoff: netlists layouts ctrl
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit $$?; \
	done

test: pytest signoff

clean:
	rm -rf build

# Settle controller
CTRL_RESULTS := build/flow/results/ihp-sg13g2/settle_ctrl/base
CTRL_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_MODELS := $(CTRL_CELLS)/verilog/sg13g2_udp.v $(CTRL_CELLS)/verilog/sg13g2_stdcell.v
CTRL_FLOW_FILES := rtl/settle_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl flow/*.py)

.PHONY: ctrl ctrl-cosim

# flow, gate-level testbench and the d_cosim views of the controller
ctrl: build/ctrl/settle_ctrl.vvp build/ctrl/settle_ctrl_drivers.spice build/ctrl/gate_tb.pass

# place and route afresh whenever a source changes
$(CTRL_RESULTS)/6_final.v: $(CTRL_FLOW_FILES)
	rm -rf build/flow
	$(PYTHON) flow/run_flow.py build/flow

# the testbench on the routed netlist, zero delay
build/ctrl/gate_tb.pass: $(CTRL_RESULTS)/6_final.v tb/settle_ctrl_tb.sv scripts/logic_tb.py
	@mkdir -p build/ctrl/gate_tb
	SIGNOFF_DIR=build/ctrl/gate_tb $(PYTHON) scripts/logic_tb.py --check --netlist $< > build/ctrl/gate_tb/run.log \
	  || { tail -n 5 build/ctrl/gate_tb/run.log; exit 1; }
	@grep -E "^(failures|unknown_outputs) =" build/ctrl/gate_tb/run.log
	@touch $@

# output drivers split off as transistors, the rest as gates
build/ctrl/settle_ctrl_logic.v build/ctrl/settle_ctrl_drivers.spice &: $(CTRL_RESULTS)/6_final.v scripts/split_drivers.py
	$(PYTHON) scripts/split_drivers.py $< $(CTRL_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
	  $(CTRL_CELLS)/spice/sg13g2_stdcell.spice build/ctrl/settle_ctrl_logic.v build/ctrl/settle_ctrl_drivers.spice

# Icarus image for d_cosim
# The timescale file goes first. Without it the logic never advances in d_cosim.
build/ctrl/settle_ctrl.vvp: build/ctrl/settle_ctrl_logic.v
	rm -f $@
	echo '`timescale 1ns/1ps' > build/ctrl/timescale.v
	iverilog -o $@ -s settle_ctrl_logic build/ctrl/timescale.v $< $(CTRL_MODELS) 2> build/ctrl/iverilog.log \
	  || { cat build/ctrl/iverilog.log; exit 1; }

# the controller alone in d_cosim at tt, its CPU time printed
ctrl-cosim: ctrl netlists layouts
	/usr/bin/time -f "ctrl_cosim: %U s user, %S s sys, %e s wall" signoff sim signoff/lockin.toml ctrl_cosim --corner tt

# Datasheet: the symbol's check and the curves' runs and plots. The runs go to
# build/curves, each with a run.txt that names its commit and command for the captions.
CURVES := build/curves
RUN_COMMIT = $(shell git describe --always --dirty)

.PHONY: symbol lpf-response amplitude wake-curve phase-curve curves

# netlist the example around the lockin symbol and match its pins to the subcircuit
symbol: build/netlist/lockin_example.spice
	$(PYTHON) scripts/check_symbol.py build/netlist/lockin_example.spice design/lockin.spice

# xschem finds lockin.sym only from the folder it runs in, so it runs in design/
build/netlist/lockin_example.spice: design/lockin_example.sch design/lockin.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	cd design && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) lockin_example.sch
	@test -s $@

# filter magnitude on both ranges at tt
lpf-response: netlists layouts
	signoff sim signoff/lockin.toml lpf_response --corner tt --out $(CURVES)/lpf_response
	@echo "commit $(RUN_COMMIT), make lpf-response" > $(CURVES)/lpf_response/run.txt

# gain against tone amplitude at tt, one run for each amplitude, with the CPU time
AMPLITUDES := 0.5m,1m,2m,3m,5m
amplitude: netlists layouts ctrl
	@mkdir -p $(CURVES)
	/usr/bin/time -f "amplitude: %U s user, %e s wall" -o $(CURVES)/amplitude_time.txt \
	  signoff sim signoff/lockin.toml amplitude --corner tt --at tone_pp=$(AMPLITUDES) -j 2 --out $(CURVES)/amplitude
	@cat $(CURVES)/amplitude_time.txt
	@echo "commit $(RUN_COMMIT), make amplitude" > $(CURVES)/amplitude/run.txt

# a wake at tt on the low range, past ready, kept for its waveform
wake-curve: netlists layouts ctrl
	signoff sim signoff/lockin.toml chain_low_range --corner tt --out $(CURVES)/wake
	@echo "commit $(RUN_COMMIT), make wake-curve" > $(CURVES)/wake/run.txt

# gain against tone delay at tt, kept for the curves
phase-curve: netlists layouts
	signoff sim signoff/lockin.toml phase --corner tt --out $(CURVES)/phase
	@echo "commit $(RUN_COMMIT), make phase-curve" > $(CURVES)/phase/run.txt

# plots for the datasheet from the runs above and the model's records
# The model's records carry no run.txt, so the caption names the commit checked out now.
MODEL_RUN ?= commit $(RUN_COMMIT), make model-records
curves:
	$(PYTHON) scripts/plot_curves.py --runs $(CURVES) --model build/model --out doc/img --run "model=$(MODEL_RUN)"

# Python model: block runs at one corner, then the long records into build/model
MODEL_CORNER ?= tt
MODEL_OUT := build/model
.PHONY: model-blocks model-step model-noise model-loop model-phase model-records

model-blocks: netlists layouts
	signoff sim signoff/lockin.toml model_blocks --corner $(MODEL_CORNER) --samples 0 -j 1 --out $(MODEL_OUT)/blocks

model-step: model-blocks
	$(PYTHON) -m model.records step $(MODEL_OUT)/blocks --out $(MODEL_OUT)

model-noise: model-blocks
	$(PYTHON) -m model.records noise $(MODEL_OUT)/blocks --out $(MODEL_OUT)

model-loop: model-blocks
	$(PYTHON) -m model.records loop $(MODEL_OUT)/blocks --out $(MODEL_OUT)

model-phase: model-blocks
	$(PYTHON) -m model.records phase $(MODEL_OUT)/blocks --out $(MODEL_OUT)

model-records: model-step model-noise model-loop model-phase

# Recorded runs of the settle controller in the chain (doc/controller_runs.md)
.PHONY: wake-5mv wake-offset chain-low-range

# wake with a 5 mV tone running, one corner at a time, CPU time printed
wake-5mv: netlists layouts ctrl
	@for corner in tt ss_cold ff_hot; do \
	  /usr/bin/time -f "wake_5mv $$corner: %U s user, %S s sys, %e s wall" \
	    signoff sim signoff/lockin.toml wake_5mv --corner $$corner --out build/sim/wake_5mv/$$corner || exit $$?; \
	done

# wake with and without a 10 mV offset at the preamplifier's input, at tt
wake-offset: netlists layouts ctrl
	/usr/bin/time -f "wake_offset tt: %U s user, %S s sys, %e s wall" \
	  signoff sim signoff/lockin.toml wake_offset --corner tt --out build/sim/wake_offset

# low-to-high gain ratio from the drift after ready, at tt
chain-low-range: netlists layouts ctrl
	/usr/bin/time -f "chain_low_range tt: %U s user, %S s sys, %e s wall" \
	  signoff sim signoff/lockin.toml chain_low_range --corner tt --out build/sim/chain_low_range

# Results tables of the README and the datasheet from a signoff run of lockin.toml
# (extracted, and the model's own row) and the short benches on schematics.
RESULTS_RUN ?= build/signoff/lockin
RESULTS_RUN_TEXT ?= commit $(RUN_COMMIT), `signoff run signoff/lockin.toml`
SCHEMATIC_RUN_TEXT ?= commit $(RUN_COMMIT), `signoff sim signoff/lockin.toml lpf_ac noise stability --schematic`
.PHONY: results
results:
	$(PYTHON) scripts/results_table.py \
	  --source schematic build/curves/schematic '$(SCHEMATIC_RUN_TEXT)' \
	  --source extracted $(RESULTS_RUN) '$(RESULTS_RUN_TEXT)' \
	  --source model $(RESULTS_RUN) '$(RESULTS_RUN_TEXT)' \
	  README.md doc/datasheet.md
