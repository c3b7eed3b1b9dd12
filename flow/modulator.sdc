# Alcyra modulator constraints

current_design alcyra_modulator

# Clock at 5.12 MHz
set period 195.3125
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# Budget a fifth of the period on each side of the block
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0.1 -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# Derate cells and nets early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
