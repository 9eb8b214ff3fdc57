# Humlad control register constraints

source /opt/signoff/sdc.tcl

# Clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate every delay by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port budgets
# The logic on either side of the register takes up to half the period and never less than 5 %.
# The delays count from the mean clock arrival at the registers once the tree is built.
set io_max_fraction 0.5
set io_min_fraction 0.05
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {$clk_period * $io_max_fraction}] $inputs
set_input_delay {*}$outside -min [expr {$clk_period * $io_min_fraction}] $inputs
set_output_delay {*}$outside -max [expr {$clk_period * $io_max_fraction}] [all_outputs]
set_output_delay {*}$outside -min [expr {$clk_period * $io_min_fraction}] [all_outputs]
