# ============================================================================
# config.mk    OpenROAD flow of the receive logic
# ============================================================================
export DESIGN_NAME     = rx_logic
export DESIGN_NICKNAME = rx_logic
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/rx_logic.sdc

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------
# ABC maps at the typical corner and lets every path slow down to the
# longest one, which costs 2.3 times as much at the slow corner. Each module
# is mapped alone, so a short path is held to its own module's longest one.
export SYNTH_HIERARCHICAL      = 1
export SYNTH_MINIMUM_KEEP_SIZE = 0

# The kit's full adders ripple at 0.75 ns a bit at the slow corner
export ADDER_MAP_FILE :=

# Majority and wide OR cells are twice as slow as their NAND forms at the
# slow corner, and ABC, seeing the typical corner, prefers them on carries.
# The five-input AND-OR cells, with four devices in series, and the
# four-way multiplexers are as slow, and ended the register read paths.
# So are the four-input NORs, the OR-AND cells with three or four inputs in
# series, a222oi_1 and the three-input XORs, which took 0.7 to 1.2 ns each
# on the accumulator and register read paths. Set flip-flops are up to
# 0.3 ns slower from clock to output than reset ones, so a register that
# resets to one is mapped as a reset flip-flop between inverters.
SLOW_CELLS = maj3_1 maj3_2 maj3_4 or2_0 or2_1 or2_2 or3_1 or3_2 or3_4 \
             or3b_1 or3b_2 or3b_4 or4_1 or4_2 or4_4 or4b_1 or4b_2 or4b_4 \
             or4bb_1 or4bb_2 or4bb_4 a2111oi_0 a2111oi_1 a2111oi_2 a2111oi_4 \
             a2111o_1 a2111o_2 a2111o_4 o2111a_1 o2111a_2 o2111a_4 \
             o2111ai_1 o2111ai_2 o2111ai_4 mux4_1 mux4_2 mux4_4 \
             nor4_1 nor4_2 nor4_4 nor4b_1 nor4b_2 nor4b_4 nor4bb_1 nor4bb_2 nor4bb_4 \
             o41a_1 o41a_2 o41a_4 o41ai_1 o41ai_2 o41ai_4 o32a_1 o32a_2 o32a_4 \
             a222oi_1 xnor3_1 xnor3_2 xnor3_4 xor3_1 xor3_2 xor3_4 \
             dfstp_1 dfstp_2 dfstp_4 dfsbp_1 dfsbp_2

export DONT_USE_CELLS += $(addprefix sky130_fd_sc_hd__,$(SLOW_CELLS))

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless both are named here.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair aims past the limits, as any change to the netlist moves the
# routed worst slack by 0.1 to 0.2 ns either way. Hold aims at 0.20 ns, as
# 0.10 left an input's hold at the slow corner at -0.014 ns (note 100).
export SETUP_SLACK_MARGIN = 0.30
export HOLD_SLACK_MARGIN  = 0.20
export TNS_END_PERCENT    = 100

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
# A site of padding either side of each cell keeps neighbouring pins apart.
# Pin access, which runs in both global and detailed routing, then takes a
# third of its time, and the detailed router starts with fewer shorts.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

export NUM_CORES = 2

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# The stock antenna repair after global routing adds layer jumps, which the
# detailed router does not keep, and each violation left after detailed
# routing costs another routing pass. Diodes with a margin replace it.
export FASTROUTE_TCL         = $(PROJECT_ROOT)/flow/fastroute.tcl
export SKIP_ANTENNA_REPAIR   = 1
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/antenna.tcl

# ----------------------------------------------------------------------------
# Run time
# ----------------------------------------------------------------------------
# The stage metrics repeat the timing reports after every step, which
# the bench does not read.
export SKIP_REPORT_METRICS = 1

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
