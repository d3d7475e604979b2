# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
# Each output drives one kit inverter on VDDC (about 2.4 fF) and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {rst_n start cmp force code_in[*]}]
set_load 0.005 [all_outputs]

# COMPARATOR
# The comparator is strobed at the falling edge, decides within 20 ns and holds its decision until
# the next strobe.
set_input_delay -clock clk -clock_fall -max 20 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# RESET
# Reset is released in the low half of the clock, away from the registers' rising edge.
set_input_delay -clock clk -clock_fall -max 20 [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 0 [get_ports rst_n]

# START
# Asynchronous, and taken through a three-register synchroniser.
set_max_delay 10 -ignore_clock_latency -from [get_ports start]
set_false_path -hold -from [get_ports start]

# FORCE
# Static controls from registers on the same clock.
set_input_delay -clock clk -max 10 [get_ports {force code_in[*]}]
set_input_delay -clock clk -min 0 [get_ports {force code_in[*]}]

# OUTPUTS
# Every output except the strobe settles within 25 ns of the rising edge, half of the time left
# before the strobe rises at the falling edge.
set data_outputs [get_ports {sel[*] en sample swap busy done}]
set_output_delay -clock clk -max 75 $data_outputs
set_output_delay -clock clk -min 0 $data_outputs
