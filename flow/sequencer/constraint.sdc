current_design sequencer

set period 97.66
set port_budget [expr {0.2 * $period}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
# The inputs come from registers on the same clock, or are static, and the outputs drive analog
# switches and a slow read-out, so a fifth of the period is given to the outside on either side.
# The least input delay is zero, which leaves the clock tree's whole latency to the hold check.
# rst_n is timed like the other inputs, so its release must come from logic on clk.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]

set_input_delay -clock clk -max $port_budget $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max $port_budget [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
