# ============================================================================
# corners.mk               Liberty corners of the sequencer flow
# ============================================================================
# Read by flow/config.mk and by the Makefile, which times the same corners.

FLOW_CORNERS  = slow fast
FLOW_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
FLOW_LIB_slow = $(FLOW_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
FLOW_LIB_fast = $(FLOW_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
