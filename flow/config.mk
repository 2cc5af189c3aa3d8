# ============================================================================
# config.mk                Sequencer through the stock OpenROAD flow
# ============================================================================
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG. flow/run.sh sets
# PROJECT_ROOT and WORK_HOME, so nothing is written under $(FLOW_HOME).

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/sequencer.sdc

# Corners
# The flow repairs the slow and the fast corner, as the bench times them,
# and keeps a margin on hold.
include $(PROJECT_ROOT)/flow/corners.mk
export CORNERS            = $(FLOW_CORNERS)
export SLOW_LIB_FILES     = $(FLOW_LIB_slow)
export FAST_LIB_FILES     = $(FLOW_LIB_fast)
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 5.52 5.44 64.4 64.6
export PLACE_DENSITY      = 0.55

# Timing repair after the clock tree
# Port paths see the latency of the built tree only once the SDC propagates
# the clock, so the SDC is read again after CTS and the repair runs there
# instead of in the stock step. SDC_FILE is unset by then, so the path goes
# under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC      = $(SDC_FILE)
