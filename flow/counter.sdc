# CLOCK
# 100 kHz, from the channel's clock pin
set period 10000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# INPUTS
# start, long and rst_n change a quarter period from a clock edge. The bitstream changes within 100 ns
# after phi1 falls, about half a period after the rising edge that samples it.
set control [get_ports {start long rst_n}]
set_input_delay -clock clk -max [expr {0.75 * $period}] $control
set_input_delay -clock clk -min [expr {0.25 * $period}] $control
set_input_delay -clock clk -max [expr {0.55 * $period}] [get_ports bitstream]
set_input_delay -clock clk -min [expr {0.45 * $period}] [get_ports bitstream]

# OUTPUTS
# code and ready are read at a later rising edge
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
