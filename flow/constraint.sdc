current_design calibration

set period 50.0
create_clock -name clk -period $period [get_ports clk]
# A hold check launches and captures on one edge, so its uncertainty leaves out the jitter.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Every delay of the cells and the wires is scaled by 5 % at both ends.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# q_mid is valid from 5 ns after the rising edge and holds for at least 0.5 ns.
# cal_en is a strap that is read once, at the end of the start-up, and takes the same budget.
set data_inputs [get_ports {q_mid cal_en}]
set_input_delay -max 5.0 -clock clk $data_inputs
set_input_delay -min 0.5 -clock clk $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {q_mid cal_en rst_n}]
set_input_transition 1.0 [get_ports clk]

# rst_n is released at any time against clk and is not timed. On the first edge after the
# release only the lowest bit of the start-up counter changes, so a release that reaches some
# registers one edge late lengthens the start-up by one clock and does nothing else.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The DAC cells' latches take cal and dump while the clock is low, so every output is
# budgeted to the falling edge.
set_output_delay -max 3.0 -clock clk -clock_fall [all_outputs]
set_output_delay -min 0.0 -clock clk -clock_fall [all_outputs]
set_load 0.02 [all_outputs]
