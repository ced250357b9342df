# PLL logic constraints

current_design pll_logic

# Clocks
# The reference may run up to 51.25 MHz, so clk_ref is timed at that period.
create_clock -name clk_ref -period 19.5 [get_ports clk_ref]

# The feedback counter runs on fb, which only follows clk_ref once the loop is locked.
# Its period is shorter than that of the fastest band (1.73 GHz) divided by 32.
create_clock -name fb -period 16.0 [get_ports fb]

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays against clk_ref
set data_inputs [all_inputs -no_clocks]
set_input_delay -clock clk_ref -max 4.0 $data_inputs
set_input_delay -clock clk_ref -min 0.5 $data_inputs
set_output_delay -clock clk_ref -max 4.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# Crossings between clk_ref and fb
# Every crossing goes through two flops, reads a count that a handshake holds still, or is the
# reset of fb flops that hold while the window is shut. Each keeps a bound of half an fb period
# on its wire and no hold check.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks fb]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk_ref]
