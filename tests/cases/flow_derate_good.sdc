###############################################################################
# Created by write_sdc
###############################################################################
current_design sugrel_counter
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 4500.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {bitstream}]
set_input_delay 5500.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {bitstream}]
set_input_delay 2500.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {long}]
set_input_delay 7500.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {long}]
set_input_delay 2500.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {rst_n}]
set_input_delay 7500.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {rst_n}]
set_input_delay 2500.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {start}]
set_input_delay 7500.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {start}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[0]}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[1]}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[2]}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[3]}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[4]}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[5]}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[5]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[6]}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[6]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[7]}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[7]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[8]}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[8]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {code[9]}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {code[9]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {ready}]
set_output_delay 2000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {ready}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {ready}]
set_load -pin_load 0.0100 [get_ports {code[9]}]
set_load -pin_load 0.0100 [get_ports {code[8]}]
set_load -pin_load 0.0100 [get_ports {code[7]}]
set_load -pin_load 0.0100 [get_ports {code[6]}]
set_load -pin_load 0.0100 [get_ports {code[5]}]
set_load -pin_load 0.0100 [get_ports {code[4]}]
set_load -pin_load 0.0100 [get_ports {code[3]}]
set_load -pin_load 0.0100 [get_ports {code[2]}]
set_load -pin_load 0.0100 [get_ports {code[1]}]
set_load -pin_load 0.0100 [get_ports {code[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {bitstream}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {long}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {start}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_transition 1.5000 [current_design]
