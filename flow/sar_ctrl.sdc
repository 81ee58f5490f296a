# ==============================================================================
# sar_ctrl.sdc  Timing constraints of sar_ctrl at 14 MHz
# ==============================================================================
current_design sar_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set period 71.43

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates and environment
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# The comparator fires at the falling edge and its SR latch moves within
# 12 ns, then holds until the next falling edge.
set_input_delay -clock clk -clock_fall -max 12.0 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0.5  [get_ports cmp]

# Reset asserts asynchronously and is released through the synchroniser, so
# only a bound on its wire is kept.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# Bottom plates, switches and the trim array must have settled 25 ns before
# the falling edge that fires the comparator.
set analog_outputs [get_ports {sample cal dac_p_hi[*] dac_p_lo[*] dac_n_hi[*] dac_n_lo[*] trim[*]}]
set_output_delay -clock clk -clock_fall -max 25.0 $analog_outputs
set_output_delay -clock clk -clock_fall -min 0.0  $analog_outputs

set digital_outputs [get_ports {data[*] done cal_done}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $digital_outputs
set_output_delay -clock clk -min 0.0                  $digital_outputs

# cmp_clk is the comparator clock, the inverted clk gated by a register, and
# carries no output delay. Its enable is held by the gating check.
