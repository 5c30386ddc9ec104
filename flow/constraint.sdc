create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# the comparator latch resolves in the second half of the cycle and holds
# its output for 2 ns past the rising edge
set_input_delay -clock clk -max 20 [get_ports cmp]
set_input_delay -clock clk -min 2 [get_ports cmp]

# pd and en only reach the clock gate and the synchronisers' asynchronous
# clears, so a removal or hold check on them has no meaning
set_input_delay -clock clk 10 [get_ports {pd en}]
set_false_path -hold -from [get_ports {pd en}]

# the trim DAC and the analog core settle within a quarter of the cycle
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
