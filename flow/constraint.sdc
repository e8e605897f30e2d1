current_design badc_logic

# p2 from clkgen
set period 909
create_clock -name p2 -period $period [get_ports {inputs[0]}]
set_clock_uncertainty -setup 1.0 [get_clocks p2]
set_clock_uncertainty -hold 0.05 [get_clocks p2]

# Decisions and reset
# The SR latches change D when pc rises, which is 6 to 10 ns before p2 falls, so a decision
# moves about half a period after the edge that takes the previous one. RST_N is taken to be
# launched from CLK rising, which lies in the same window.
set latched_inputs [get_ports {inputs[1] inputs[2] inputs[3]}]
set_input_delay -clock p2 -max 500 $latched_inputs
set_input_delay -clock p2 -min 400 $latched_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 $latched_inputs

# Outputs
# samp must settle before the SHA's input latch closes at the end of p2, about 440 ns after
# p2 rises. DOUT and VALID are held to the same budget.
set_output_delay -clock p2 -max 469 [all_outputs]
set_output_delay -clock p2 -min 0 [all_outputs]
set_load 0.02 [all_outputs]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
