current_design cal_logic

# CLOCK
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.01 $outputs

set_input_delay [expr {0.2 * $period}] -clock clk $inputs

# lclk is gated by fire, a falling-edge register, so its path has half a period.
# Keep the output delay well under half the period.
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
