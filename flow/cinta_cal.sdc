# Calibration logic constraints

current_design cinta_cal

# Define the reader's clock
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Budget a tenth of the period to the analog side
set outside [expr {0.1 * $period}]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay $outside -clock clk $inputs
set_output_delay $outside -clock clk [all_outputs]

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
