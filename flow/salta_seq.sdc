# SALTA wake sequencer constraints

current_design salta_seq
source /opt/signoff/sdc.tcl

# 1 MHz bench clock
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# port budgets, counted from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports {hold[*]}]
set_input_delay {*}$outside -min 0 [get_ports {hold[*]}]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# asynchronous inputs
set_input_delay -clock clk 0 [get_ports {rst_n enable}]

# rst_n and enable change at any time (enable meets two synchroniser flops,
# rst_n clears every register), so a 10 ns bound replaces their clocked setup
# and recovery checks, and they have no hold or removal check.
set_max_delay 10 -ignore_clock_latency -from [get_ports {rst_n enable}]
set_false_path -hold -from [get_ports {rst_n enable}]
