# ============================================================================
# Makefile                Build, benches and tests of ardcapreadout
# ============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
CONFIG     ?= signoff/readout.toml
CORNER     ?= tt
BUILD      := build
XSCHEMRC   := xschem/xschemrc

CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS   := $(CELLS:%=$(BUILD)/xschem/%.spice)

.PHONY: all netlists cosim gates layout extracted logic-reset transfer bench test clean

all: netlists cosim gates layout extracted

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

PDK_ROOT   ?= /opt/pdk
SC_HD      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
GATES      := $(BUILD)/gates

gates: $(GATES)/sequencer.spice

$(GATES)/sequencer.v $(GATES)/sequencer.json &: $(SEQ_RTL) rtl/sequencer_gates.tcl
	@mkdir -p $(GATES)
	TMPDIR=/tmp TERM=$${TERM:-dumb} \
	SEQ_LIBERTY=$(SC_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib SEQ_OUT=$(GATES) \
	    yosys -q -l $(GATES)/yosys.log -c rtl/sequencer_gates.tcl
	@grep -E 'cells$$|dfrtp|dfxtp|dlclkp' $(GATES)/sequencer.stat

$(GATES)/sequencer.spice: $(GATES)/sequencer.json scripts/gates_to_spice.py
	$(PYTHON) scripts/gates_to_spice.py $< $(SC_HD)/spice/sky130_fd_sc_hd.spice $@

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

test:
	$(PYTHON) -m pytest -q tests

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

clean:
	rm -rf $(BUILD)
