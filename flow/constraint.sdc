# ==============================================================================
# constraint.sdc -- sequencer timing at 20 MHz
# ==============================================================================

current_design sequencer

set period         50.0
set input_budget   10.0
set output_budget  10.0
set inputs         [get_ports {pd row g4}]
set outputs        [all_outputs]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Port budgets
# ------------------------------------------------------------------------------
# Inputs change and outputs are sampled on the rising edge of clk, so the
# minimum delays are zero from the mean clock arrival at the registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set_input_delay  {*}$outside -max $input_budget  $inputs
set_input_delay  {*}$outside -min 0.0            $inputs
set_output_delay {*}$outside -max $output_budget $outputs
set_output_delay {*}$outside -min 0.0            $outputs

# ------------------------------------------------------------------------------
# Power-down release
# ------------------------------------------------------------------------------
# pd only reaches the clear pins of the two-flop synchroniser, whose release is
# resampled on clk, so its removal check is false. Recovery stays timed.
set_false_path -hold -from [get_ports pd]
