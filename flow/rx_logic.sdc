# ============================================================================
# rx_logic.sdc    Clock, ports and derates of the receive logic
# ============================================================================
current_design rx_logic

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set clk_period 4.0

create_clock -name clk250 -period $clk_period [get_ports clk250]
set_clock_uncertainty -setup 0.10 [get_clocks clk250]
set_clock_uncertainty -hold  0.05 [get_clocks clk250]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# The demux flip-flops that launch every input are clocked at the root of
# clk250, so inputs count from the port's edge, not from the tree. Outputs
# count to the pin with no margin: the weight and code pins are static, and
# the digital side's registers see clk250 through a tree of their own.
set inputs  [delete_from_list [all_inputs] [get_ports clk250]]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.010 $outputs

set_input_delay  -clock clk250 -max 1.00 $inputs
set_input_delay  -clock clk250 -min 0.20 $inputs
set_output_delay -clock clk250 -max 0.00 $outputs
set_output_delay -clock clk250 -min 0.00 $outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
