# Notavo: netlists, the regulator at typical, tests, sign-off

# The kit is fixed: the machine's PDK variable names another one.
PDK := ihp-sg13g2
export PDK
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/%.spice)
CONFIG := signoff/notavo.toml
BENCHES := function iq dropout loop load_step psrr accuracy enable power_up line_step powerdown bias_start lv_stress ripple
LOOP_GRID := --at iload=0,1e-4,1e-3,5e-3,2e-2 --at cload=0,2e-11,1e-10

.PHONY: all typical netlist layout extract layout-picture schematics deps test signoff looptable steptable crossings datasheet datasheet-plots lock clean
.DELETE_ON_ERROR:

all: typical

# THE REGULATOR AT TYPICAL
# Every bench once at tt, the loop over its whole load grid, then the table of rows. signoff sim exits
# non-zero when a row is missed, which the table shows; it empties its folder first, so a missing table
# means the run itself failed.
typical: netlist extract deps
	signoff sim $(CONFIG) $(filter-out loop,$(BENCHES)) --corner tt --samples 0 --out build/typical || true
	signoff sim $(CONFIG) loop --corner tt $(LOOP_GRID) --out build/typical-loop || true
	test -s build/typical/spec/table.md && test -s build/typical-loop/spec/table.md
	cat build/typical/spec/table.md build/typical-loop/spec/table.md

# NETLISTS
# xschem writes the top of a schematic with its .subckt lines commented out and a closing .end.
# Both are undone so that each file is one plain subcircuit.
netlist: $(NETLISTS)

build/%.spice: cells/%.sch | build/.xschem
	HOME=$(CURDIR)/build xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build $< >build/$*.xschem.log 2>&1
	sed -i -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
	grep -q '^\.subckt $* ' $@
	! grep -q 'IS MISSING' $@

build/.xschem:
	mkdir -p $@

# LAYOUT
# layout/ea.py draws the error amplifier in Magic from the kit's generators: transistors, capacitor
# arrays and wiring. GDS is built, never committed.
KLAYOUT_PYTHON = $${PYTHON_EXE:?PYTHON_EXE names the Python with the klayout module}

layout: build/layout/ea.gds

build/layout/ea.gds: layout/ea.py
	$(KLAYOUT_PYTHON) layout/ea.py

# The netlist that signoff/notavo.toml simulates for ea: signoff's extraction (capacitance only), with
# the fingers and capacitor units that Magic extracts one by one merged into whole devices
# (tools/merge_fingers.py), which runs the regulator's benches in less than half the time.
extract: build/extracted/ea_merged.spice

build/extracted/ea_merged.spice: build/layout/ea.gds build/ea.spice tools/merge_fingers.py
	signoff extract signoff/ea.toml ea
	$(PYTHON) tools/merge_fingers.py build/extracted/ea.spice $@

layout-picture: build/layout/ea.gds
	$(KLAYOUT_PYTHON) layout/picture.py $< doc/ea_layout.png

# bias and pdctl are typed out from their device lists
schematics:
	$(PYTHON) tools/schematic/bias.py cells/bias.sch
	$(PYTHON) tools/schematic/pdctl.py cells/pdctl.sch

# TESTS
deps: build/.deps

build/.deps:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib
	touch $@

test: netlist deps
	$(PYTHON) -m pytest -q tests
	$(PYTHON) tools/ratings.py $(NETLISTS) src/notavo.spice

# REAL-NUMBER MODEL
# src/notavo_model.sv against its self-checking bench tests/model/tb_notavo.sv, at each corner's parameter
# set (tests/model/corners.mk), in Icarus and in Verilator. Each run must end "model: PASS".
# Both tools take, as tried here (Icarus 13.0, Verilator 5.046): real ports on an internal module
# (input real, output real), real parameters set from the top (iverilog -P tb.NAME=value, verilator
# -GNAME=value, and a string as -P 'tb.CORNER="tt"' and -G'CORNER="tt"'), continuous assignment of
# real variables, functions of reals, 10.0 ** x on reals, != for NaN and $isunknown. Icarus warns
# on a real assigned in always_ff or always_comb ("cannot be synthesized"), so the model's equations
# are continuous assignments and its states a plain always @(posedge clk); an always @* over reals
# runs only when an input changes, so it was not used. Verilator warns on a declaration's initial
# value beside a procedural assignment (PROCASSINIT), so the states start in an initial block.
# Any warning line from iverilog fails the run, and verilator -Wall stops on any warning.
# make test runs it, as a prerequisite added here.
.PHONY: model-test
test: model-test
MODEL_SOURCES := tests/model/tb_notavo.sv src/notavo_model.sv
MODEL_BUILD := build/model-test
include tests/model/corners.mk
# A corner's set is tt's with its own values laid over it, each name once
model_over = $(foreach p,$(1),$(if $(filter $(firstword $(subst =, ,$(p)))=%,$(2)),,$(p))) $(2)
model_params = $(call model_over,$(MODEL_PARAMS_tt),$(MODEL_SET_$(1)))
MODEL_LOGS := $(foreach c,$(MODEL_CORNERS),$(MODEL_BUILD)/$(c).icarus.log $(MODEL_BUILD)/$(c).verilator.log)

# The bench must fail, and say why, when the model or its input is wrong: tt with GATE's slew cut
# tenfold leaves VOUT collapsed at the end of the step; no capacitance on VOUT makes the outputs
# infinite; PD driven to X for 1 us after enable. Each run must stop with $$fatal (Icarus; Verilator
# holds two states and has no X).
MODEL_FAULTS := slew_cut no_cload pd_x
MODEL_FAULT_slew_cut := GATE_SLEW_V_S=0.023e6
MODEL_FAULT_slew_cut_SAYS := not recovered from the step
MODEL_FAULT_no_cload := CLOAD_F=0
MODEL_FAULT_no_cload_SAYS := NaN or infinite output
MODEL_FAULT_pd_x := PD_X_AT_S=20e-6
MODEL_FAULT_pd_x_SAYS := X or Z on PD
MODEL_FAULT_LOGS := $(MODEL_FAULTS:%=$(MODEL_BUILD)/fault_%.icarus.log)

model-test: $(MODEL_LOGS) $(MODEL_FAULT_LOGS)
	@for log in $(MODEL_LOGS); do printf '%s: ' $$log; grep '^model: undershoot_mv' $$log; done

$(MODEL_BUILD)/%.icarus.log: $(MODEL_SOURCES) tests/model/corners.mk
	@mkdir -p $(MODEL_BUILD)
	$(if $(filter $*,$(MODEL_CORNERS)),,$(error no parameter set for corner $* in tests/model/corners.mk))
	iverilog -g2012 -Wall $(addprefix -P tb.,$(call model_params,$*)) -P 'tb.CORNER="$*"' \
	  -o $(MODEL_BUILD)/$*.vvp $(MODEL_SOURCES) > $(MODEL_BUILD)/$*.iverilog.txt 2>&1 || { cat $(MODEL_BUILD)/$*.iverilog.txt; exit 1; }
	@if [ -s $(MODEL_BUILD)/$*.iverilog.txt ]; then cat $(MODEL_BUILD)/$*.iverilog.txt; echo "iverilog: warnings at $*"; exit 1; fi
	vvp -n $(MODEL_BUILD)/$*.vvp > $@.new 2>&1 || { cat $@.new; exit 1; }
	grep -q '^model: PASS$$' $@.new
	mv $@.new $@

$(MODEL_BUILD)/%.verilator.log: $(MODEL_SOURCES) tests/model/corners.mk
	@mkdir -p $(MODEL_BUILD)
	$(if $(filter $*,$(MODEL_CORNERS)),,$(error no parameter set for corner $* in tests/model/corners.mk))
	verilator --binary -Wall -j 2 --top-module tb $(addprefix -G,$(call model_params,$*)) -G'CORNER="$*"' \
	  -Mdir $(MODEL_BUILD)/verilator_$* -o vtb $(MODEL_SOURCES) > $(MODEL_BUILD)/$*.verilator.txt 2>&1 || { cat $(MODEL_BUILD)/$*.verilator.txt; exit 1; }
	$(MODEL_BUILD)/verilator_$*/vtb > $@.new 2>&1 || { cat $@.new; exit 1; }
	grep -q '^model: PASS$$' $@.new
	mv $@.new $@

$(MODEL_BUILD)/fault_%.icarus.log: $(MODEL_SOURCES) tests/model/corners.mk
	@mkdir -p $(MODEL_BUILD)
	$(if $(MODEL_FAULT_$*),,$(error no fault $* in the Makefile))
	iverilog -g2012 -Wall $(addprefix -P tb.,$(call model_over,$(call model_params,tt),$(MODEL_FAULT_$*))) -P 'tb.CORNER="tt, fault $*"' \
	  -o $(MODEL_BUILD)/fault_$*.vvp $(MODEL_SOURCES)
	! vvp -n $(MODEL_BUILD)/fault_$*.vvp > $@.new 2>&1
	grep -q '^model: FAIL .*$(MODEL_FAULT_$*_SAYS)' $@.new
	mv $@.new $@

# SIGN-OFF
signoff: netlist extract
	signoff run $(CONFIG)
	signoff run signoff/ea.toml

# LOOP TABLE
# The pass device's operating points at four corners feed the grid model of the load-tracking loop
# (tools/looptable.py --grid), which searches its parameter grid and tabulates the best set.
PASS_OP := build/pass_op/spec/pass_op
looptable: netlist deps
	signoff sim $(CONFIG) pass_op --corner tt,ss_cold,ff_cold --schematic --out build/pass_op -j 2 > build/pass_op.log || true
	signoff sim $(CONFIG) pass_op --corner ss_hot --at vdd=1.8 --schematic --out build/pass_op_ss_hot -j 2 >> build/pass_op.log || true
	{ echo "Generated by make looptable (tools/looptable.py --grid), from the pass device's operating points; do not edit."; echo; \
	  $(PYTHON) tools/looptable.py --grid tt=$(PASS_OP)/tt/run.log ss_cold=$(PASS_OP)/ss_cold/run.log \
	    ss_hot=build/pass_op_ss_hot/spec/pass_op/ss_hot_vdd_1.8/run.log ff_cold=$(PASS_OP)/ff_cold/run.log; } > doc/looptable.md.new
	mv doc/looptable.md.new doc/looptable.md

# STEP TABLE
# The large-signal table of the load step: step_paths at tt with every cell from its schematic, at
# 0.1 and 20 mA (the closed-loop step at 0.1 mA), then tools/steptable.py on the two printouts. It
# fails, and writes nothing, when either run did not print all its figures.
STEP_PATHS := build/step_paths/spec/step_paths
steptable: netlist deps
	signoff sim $(CONFIG) step_paths --corner tt --schematic --at iload=1e-4,2e-2 --out build/step_paths -j 2 > build/step_paths.log || true
	$(PYTHON) tools/steptable.py --source "signoff sim, corner tt (1.8 V, 27 C), every cell from its schematic" \
	  $(STEP_PATHS)/tt_iload_0.0001/run.log $(STEP_PATHS)/tt_iload_0.02/run.log > doc/steptable.md.new
	mv doc/steptable.md.new doc/steptable.md

# CROSSINGS
# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
crossings: netlist
	signoff sim crossings/notavo_crossings.toml bias_start function powerdown --samples 0 --out build/crossings > build/crossings.log || true
	test -s build/crossings/spec/table.md
	cat build/crossings/spec/table.md

# DATASHEET
# datasheet-plots runs the benches of the datasheet's curves at tt, with the extracted ea and the other
# cells from their schematics, each into build/datasheet/BENCH, and draws doc/plots/ from the waveforms
# that the benches write with wrdata. Mismatch is left out (--samples 0), and the input is tt's 1.8 V
# (psrr: 1.8 and 3.3 V; dropout sets its own) in place of the rows' sweeps. signoff sim exits non-zero
# when a row is missed, as undershoot is at tt: tools/datasheet.py then fails on any run that did not
# print its figures or write its waveforms, or whose waveforms disagree with its figures.
# datasheet writes doc/datasheet.md from the sign-off reports in build/signoff/notavo and
# build/signoff/ea (make signoff, or CI's), with no simulation.
DATASHEET_RUNS := build/datasheet
datasheet-plots: netlist extract deps
	signoff sim $(CONFIG) load_step --corner tt --samples 0 --at vdd=1.8 --at cload=1e-10 -j 2 --out $(DATASHEET_RUNS)/load_step > $(DATASHEET_RUNS).load_step.log || true
	signoff sim $(CONFIG) loop --corner tt --samples 0 --at vdd=1.8 --at iload=0,1e-3,2e-2 --at cload=1e-10 -j 2 --out $(DATASHEET_RUNS)/loop > $(DATASHEET_RUNS).loop.log || true
	signoff sim $(CONFIG) psrr --corner tt --samples 0 --at vdd=1.8,3.3 --at iload=0.01 -j 2 --out $(DATASHEET_RUNS)/psrr > $(DATASHEET_RUNS).psrr.log || true
	signoff sim $(CONFIG) dropout --corner tt --samples 0 --at iload=0,0.01,0.02 -j 2 --out $(DATASHEET_RUNS)/dropout > $(DATASHEET_RUNS).dropout.log || true
	signoff sim $(CONFIG) enable --corner tt --samples 0 --at vdd=1.8 --at iload=0.01 --at cload=1e-10 -j 2 --out $(DATASHEET_RUNS)/enable > $(DATASHEET_RUNS).enable.log || true
	$(PYTHON) tools/datasheet.py plots $(DATASHEET_RUNS) doc/plots

datasheet:
	$(PYTHON) tools/datasheet.py table build/signoff/notavo/report.json build/signoff/ea/report.json doc/datasheet.md

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
