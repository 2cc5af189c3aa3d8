# ============================================================================
# Makefile                Build, benches and tests of ardcapreadout
# ============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
CONFIG     ?= signoff/readout.toml
CORNER     ?= tt
BUILD      := build
XSCHEMRC   := xschem/xschemrc

# xschem's rc file and the benches read the kit from PDK_ROOT
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT

# The tests run in a virtual environment under build/ with the packages that
# .ci/run installs, made here when it is missing
VENV       := $(BUILD)/venv

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists cosim gates layout extracted logic-reset transfer bench test clean

all: netlists cosim flow gates layout extracted

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------
# xschem exits 1 without a netlist when HOME has no .xschem, and some runs
# fail when many start in one second unless undo stays in memory.

netlists: $(NETLISTS)

$(BUILD)/xschem/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' \
	    -o $(abspath $(dir $@)) -N $(notdir $@) $(abspath $<) >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ----------------------------------------------------------------------------
# Sequencer: co-simulation library, gate netlist, reset test
# ----------------------------------------------------------------------------
# vlnggen names its output after a .v source and there is none, so the
# library comes out as .so and is renamed. It also stops when it finds an
# inputs.h in its working folder, so the folder is emptied first.

SEQ_RTL    := rtl/sequencer.sv
COSIM_RTL  := $(SEQ_RTL) rtl/sequencer_cosim.sv
COSIM_LIB  := $(BUILD)/cosim/sequencer_cosim.so
LOGIC_TB   := bench/logic/sequencer_reset_tb.sv

cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_RTL)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice vlnggen -- --top-module sequencer_cosim \
	    $(abspath $(COSIM_RTL)) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	@test -s $(BUILD)/cosim/.so || { tail -20 $(BUILD)/cosim/vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@

SC_HD      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
GATES      := $(BUILD)/gates
SYNTH      := $(GATES)/synth

# The bench prints its figures and fails only when it cannot run, so a
# missing figure line is an error too.

logic-reset: $(SEQ_RTL) $(LOGIC_TB)
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/sequencer_reset.vvp $(LOGIC_TB) $(SEQ_RTL)
	set -o pipefail; vvp -n $(BUILD)/logic/sequencer_reset.vvp | tee $(BUILD)/logic/sequencer_reset.log
	@grep -q '^reset_unknowns = [0-9]' $(BUILD)/logic/sequencer_reset.log

# Same bench on the gate netlist with the kit's functional cell models

.PHONY: logic-gates

logic-gates: $(GATES)/sequencer.v $(LOGIC_TB)
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(BUILD)/logic/sequencer_gates.vvp \
	    $(LOGIC_TB) $(GATES)/sequencer.v $(SC_HD)/verilog/primitives.v \
	    $(SC_HD)/verilog/sky130_fd_sc_hd.v
	set -o pipefail; vvp -n $(BUILD)/logic/sequencer_gates.vvp | tee $(BUILD)/logic/sequencer_gates.log
	@grep -q '^reset_unknowns = [0-9]' $(BUILD)/logic/sequencer_gates.log


# ----------------------------------------------------------------------------
# Sequencer through the stock flow: routed block, gate netlist, timing
# ----------------------------------------------------------------------------
# The routed block is part of the build (make all), because the gate-level
# benches simulate its netlist. Bench flow only times it and reads the flow's
# reports. ORFS follows only its own files, so a change of the RTL or of
# flow/ restarts it from an empty folder. NUM_CORES sets its threads.

include flow/corners.mk

NUM_CORES    ?= 2
FLOW_DIR     := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_DIR)/results/sky130hd/sequencer/base
FLOW_REPORTS := $(FLOW_DIR)/reports/sky130hd/sequencer/base
FLOW_LOGS    := $(FLOW_DIR)/logs/sky130hd/sequencer/base
FLOW_ODB     := $(FLOW_RESULTS)/6_final.odb
FLOW_NETLIST := $(FLOW_RESULTS)/6_final.v
FLOW_TIMING  := $(FLOW_DIR)/timing

.PHONY: flow flow-figures

flow: $(FLOW_ODB)

$(FLOW_ODB) $(FLOW_NETLIST) &: $(SEQ_RTL) flow/config.mk flow/corners.mk flow/sequencer.sdc \
                              flow/post_cts.tcl flow/run.sh
	rm -rf $(FLOW_DIR) && mkdir -p $(FLOW_DIR)
	NUM_CORES=$(NUM_CORES) flow/run.sh > $(FLOW_DIR)/flow.log 2>&1 \
	    || { tail -30 $(FLOW_DIR)/flow.log; exit 1; }
	@test -s $(FLOW_ODB) && test -s $(FLOW_NETLIST) || { echo "the flow wrote no routed block"; exit 1; }

# The power-down bench takes the routed netlist, with its clock tree, port
# buffers and hold buffers. Filler and tap cells hold no devices and are left
# out. The flow places no decap cells. The wake-up and power-up benches take
# the plain Yosys mapping of the same RTL instead, because the routed
# netlist doubles their run time (doc/notes/flow-gate-netlist.md).
gates: $(GATES)/sequencer.spice $(SYNTH)/sequencer.spice

$(GATES)/sequencer.v: $(FLOW_NETLIST) scripts/flow_netlist.py
	@mkdir -p $(GATES)
	$(PYTHON) scripts/flow_netlist.py $< $@

$(GATES)/sequencer.json: $(GATES)/sequencer.v flow/gates.tcl
	TMPDIR=/tmp TERM=$${TERM:-dumb} \
	SEQ_LIBERTY=$(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib SEQ_NETLIST=$< SEQ_OUT=$(GATES) \
	    yosys -q -l $(GATES)/yosys.log -c flow/gates.tcl
	@grep -E 'cells$$|dfrtp|dfxtp|dlclkp' $(GATES)/sequencer.stat

$(GATES)/sequencer.spice: $(GATES)/sequencer.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@

$(SYNTH)/sequencer.v $(SYNTH)/sequencer.json &: $(SEQ_RTL) rtl/sequencer_gates.tcl
	@mkdir -p $(SYNTH)
	TMPDIR=/tmp TERM=$${TERM:-dumb} \
	SEQ_LIBERTY=$(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib SEQ_OUT=$(SYNTH) \
	    yosys -q -l $(SYNTH)/yosys.log -c rtl/sequencer_gates.tcl
	@grep -E 'cells$$|dfrtp|dfxtp|dlclkp' $(SYNTH)/sequencer.stat

$(SYNTH)/sequencer.spice: $(SYNTH)/sequencer.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@

# Bench flow: each corner is timed alone on the routed block and its SPEF.
# A missing report or corner stops the figures.
flow-figures:
	@rm -rf $(FLOW_TIMING) && mkdir -p $(FLOW_TIMING)
	@$(foreach corner,$(FLOW_CORNERS), \
	    FLOW_ODB=$(FLOW_ODB) FLOW_SPEF=$(FLOW_RESULTS)/6_final.spef FLOW_SDC=flow/sequencer.sdc \
	    FLOW_LIBERTY=$(FLOW_LIB_$(corner)) FLOW_CORNER=$(corner) \
	        openroad -no_init -exit flow/timing.tcl > $(FLOW_TIMING)/$(corner).log 2>&1 \
	        || { tail -20 $(FLOW_TIMING)/$(corner).log; exit 1; };)
	@$(PYTHON) scripts/flow_figures.py --route-log $(FLOW_LOGS)/5_2_route.log \
	    --drc-report $(FLOW_REPORTS)/5_route_drc.rpt --final-report $(FLOW_REPORTS)/6_finish.rpt \
	    $(foreach corner,$(FLOW_CORNERS),--timing $(corner)=$(FLOW_TIMING)/$(corner).log)

# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------
# The transfer testbench on the model with its default parameters, round
# typical values, noise off. Bench model compiles the same sources in its
# own run folder and passes the parameters that its block decks give.

MODEL_SV   := model/ota_model.sv model/cv_converter_model.sv model/diff_amp_model.sv \
              model/ardcapreadout_model.sv $(SEQ_RTL)
MODEL_TB   := bench/logic/model_transfer_tb.sv
MODEL_ARGS ?= +noise=0

.PHONY: model

model: $(BUILD)/model/transfer_tb.vvp
	cd $(BUILD)/model && set -o pipefail && vvp -n transfer_tb.vvp +out=transfer.dat $(MODEL_ARGS) \
	    | tee transfer.log
	@grep -q '^model_unknowns = 0$$' $(BUILD)/model/transfer.log

$(BUILD)/model/transfer_tb.vvp: $(MODEL_TB) $(MODEL_SV)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s model_transfer_tb -o $@ $(MODEL_TB) $(MODEL_SV)

# ----------------------------------------------------------------------------
# Self-checking bench around the model
# ----------------------------------------------------------------------------
# Bench logic runs the reset test and this bench. Both print their figures
# and fail only when they cannot run, so a missing figure line is an error.

READOUT_TB := bench/logic/readout_tb.sv

.PHONY: logic logic-readout

logic: logic-reset logic-readout
	@grep -q '^phase_failures = [0-9]' $(BUILD)/logic/sequencer_reset.log
	@grep -q '^failures = [0-9]' $(BUILD)/logic/readout.log
	@grep -q '^checks = [0-9]' $(BUILD)/logic/readout.log
	@grep -q '^code_pair_failures = [0-9]' $(BUILD)/logic/readout.log
	@grep -q '^code_changes = [0-9]' $(BUILD)/logic/readout.log

logic-readout: $(READOUT_TB) $(MODEL_SV)
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -s readout_tb -o $(BUILD)/logic/readout.vvp $(READOUT_TB) $(MODEL_SV)
	set -o pipefail; vvp -n $(BUILD)/logic/readout.vvp | tee $(BUILD)/logic/readout.log

# ----------------------------------------------------------------------------
# Converter core layout
# ----------------------------------------------------------------------------
# Magic reads a cell from disk when one of that name is there before drawing
# into it, so the folder is emptied first.

# The core's netlist carries its children, so it follows their schematics.
$(BUILD)/xschem/cv_core.spice: $(foreach cell,ota cf_array tswitch,xschem/$(cell).sch xschem/$(cell).sym)

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT     := $(BUILD)/layout/cv_core.gds

layout: $(LAYOUT)

$(LAYOUT): layout/cv_core.tcl
	rm -rf $(BUILD)/layout && mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(abspath layout/cv_core.tcl) < /dev/null > magic.log 2>&1
	@test -s $@ || { tail -20 $(BUILD)/layout/magic.log; echo "magic wrote no $@"; exit 1; }

# The whole-circuit benches simulate the core's extraction with its parallel
# fingers merged, as LVS compares it, which runs them about 1.5 times faster.

EXTRACTED  := $(BUILD)/extracted/cv_core_merged.spice

extracted: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT) $(BUILD)/xschem/cv_core.spice signoff/core.toml scripts/merge_fingers.py
	signoff extract signoff/core.toml cv_core > /dev/null
	$(PYTHON) scripts/merge_fingers.py $(BUILD)/extracted/cv_core.spice $@

# ----------------------------------------------------------------------------
# Benches and tests
# ----------------------------------------------------------------------------

transfer: all
	signoff sim $(CONFIG) transfer --corner $(CORNER)

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The tests spread over the cores where pytest-xdist is installed (.ci/run
# installs it); without it they run one after another.
$(VENV)/bin/pytest:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest pytest-xdist matplotlib

test: $(VENV)/bin/pytest
	$(VENV)/bin/python -m pytest -q -n auto tests

# ----------------------------------------------------------------------------
# Records outside CI
# ----------------------------------------------------------------------------
# Both targets go on past a failing run and list it, since a failure is a
# result to record; crossings exits non-zero at the end if any run failed.

CROSSINGS        := signoff/crossings/crossings.toml
CROSSING_CORNERS ?= slow_cold ff_hot_low ss_passive_low ff_passive_high ff_vddd_low ss_vddd_high
CROSSING_BENCHES ?= ota_ac ota_swing ota_idd bias_dc por_ramp tgate_ron tswitch_leak exc_settle \
                    phase_delay cv_step diffamp_step stability startup noise
CROSSING_RECORD  ?= crossings
MISMATCH_SAMPLES ?= 100
MISMATCH_JOBS    ?= $(shell nproc)

.PHONY: crossings mismatch

CROSSING_DIR     := $(BUILD)/crossings/$(CROSSING_RECORD)
CROSSING_RUNS    := $(CROSSING_BENCHES:%=$(CROSSING_DIR)/%.done)

crossings: all
	@rm -rf $(CROSSING_DIR) && mkdir -p $(CROSSING_DIR)
	@$(MAKE) --no-print-directory -j6 $(CROSSING_RUNS)
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    grep -hE "^$$bench |^row " $(CROSSING_DIR)/$$bench.$$corner.log; \
	    if [ -e $(CROSSING_DIR)/$$bench.$$corner.failed ]; then echo "run failed: $$bench at $$corner"; fi; \
	done; done | tee $(CROSSING_DIR).log
	$(PYTHON) scripts/crossings_table.py $(CROSSING_DIR).log --runs $(CROSSING_DIR) \
	    --run "make crossings on $$(git rev-parse --short HEAD)" > $(CROSSING_DIR).md
	@! grep -q "^run failed" $(CROSSING_DIR).log

# One bench through every crossing corner; benches run side by side, since
# signoff empties a bench's run folder at each start. Each run keeps its own
# folder, where the record finds figures that the printed line shortened.
$(CROSSING_DIR)/%.done:
	@for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $* --corner $$corner --out $(CROSSING_DIR)/$*.$$corner \
	        > $(CROSSING_DIR)/$*.$$corner.log 2>&1 \
	        || touch $(CROSSING_DIR)/$*.$$corner.failed; \
	done; touch $@

mismatch: all
	@mkdir -p $(BUILD)/mismatch
	signoff sim $(CONFIG) residual --corner tt --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) | tee $(BUILD)/mismatch/residual.log
	cp $(BUILD)/signoff/readout.sim.residual/spec/values.csv $(BUILD)/mismatch/values.csv
	$(PYTHON) scripts/mismatch_summary.py $(BUILD)/mismatch/values.csv residual --min -5 --max 5 \
	    | tee $(BUILD)/mismatch/summary.txt

# Records on the real-number model, written to doc. Each record first runs
# bench model_blocks at every corner it needs, and the model takes that
# corner's parameters from it. swing also fills the datasheet's usable-CF
# table, and transfer-fine runs the codes that swing found usable. The run
# name says when the sources differ from the commit.

RECORD_JOBS  ?= 2
NOISE_PAIRS  ?= 2000
NOISE_SEED   ?= 1
RECORD_TREE   = $$(git status --porcelain -- model rtl bench scripts spice xschem layout signoff \
                  | grep -q . && echo ", working tree")
RECORD_RUN    = make $@ on $$(git rev-parse --short HEAD)$(RECORD_TREE)
RECORDS      := $(PYTHON) scripts/model_records.py --build $(BUILD)/records --jobs $(RECORD_JOBS)

.PHONY: swing transfer-fine noise-record

swing transfer-fine noise-record: netlists extracted | $(BUILD)/records

$(BUILD)/records:
	mkdir -p $@

swing:
	set -o pipefail; $(RECORDS) swing --run "$(RECORD_RUN)" | tee $(BUILD)/records/swing.txt

transfer-fine:
	set -o pipefail; $(RECORDS) transfer --run "$(RECORD_RUN)" | tee $(BUILD)/records/transfer_fine.txt

noise-record:
	set -o pipefail; $(RECORDS) noise --pairs $(NOISE_PAIRS) --seed $(NOISE_SEED) --run "$(RECORD_RUN)" \
	    | tee $(BUILD)/records/noise_record.txt

clean:
	rm -rf $(BUILD)
