source /opt/signoff/sdc.tcl

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# The comparator, the trim DAC and the input short sit beside the block on the
# same clock, so each side is given 20% of the period (2 ns). Budgets count from
# the mean clock arrival at the registers once the tree is built.
set outside [at_mean_arrival clk]
set inputs [get_ports {dec rst_n}]
set_input_delay {*}$outside -max 2.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# rst_n is asynchronous and is synchronised inside, so its release keeps only a
# bound of one period to the synchroniser and no hold check
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10
set_false_path -hold -from [get_ports rst_n]
