# ============================================================================
# config.mk    OpenROAD flow of the receive logic
# ============================================================================
export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/rx_logic.sdc

# Leave adders to ABC: the kit's full-adder cells ripple at 0.75 ns a bit
# at the slow corner.
export ADDER_MAP_FILE :=

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named here.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

export NUM_CORES = 2

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
