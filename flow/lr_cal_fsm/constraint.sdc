# =============================================================================
#  constraint.sdc                calibration FSM timing at 100 MHz
# =============================================================================

source /opt/signoff/sdc.tcl

current_design lr_cal_fsm

# Clock
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Derate
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# Drivers and loads
# Every port is driven and read inside the macro, by a kit buffer at most
# (sg13g2_buf_4) and by a gate or a register input with its wire (5 fF).
set inputs  [get_ports {rst_n canary_q}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 $outputs
set_max_fanout 8 [current_design]

# Port budgets
# canary_q comes from the canary latch and rst_n from a macro register, both
# on clk, and every output is captured by a macro register on clk. Each side
# takes 20 % of the period (2.0 ns), so the macro keeps the other 60 %.
# The earliest launch is one fast register delay (0.1 ns), and the receiving
# registers need no more hold than the clock skew already covers (0.0 ns).
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 $inputs
set_input_delay  {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Reset
# rst_n clears the flops asynchronously but is released by a macro register on
# clk with no synchroniser, so its release is timed by recovery and removal
# checks against clk through the input delay above.
