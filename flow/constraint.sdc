# AARDEC logic timing
current_design aardec_logic

# Clock
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_clock_uncertainty -setup 0.10 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# The PDCR flip-flop captures on the falling edge, so its paths from the address,
# the Gray register and the phase counter are timed over half a period. No exception applies.

# Inputs from the fetch side's rising-edge flip-flops
# 1.0 ns covers a flip-flop's clock-to-output at the slow corner and its wire, 0.2 ns the fastest.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 1.0 $inputs
set_input_delay -clock clk -min 0.2 $inputs

# Outputs into the macro's buffers
# 1.0 ns is kept for the transistor buffers, and 10 fF is above the 5.7 to 6.8 fF extracted on the
# recycling core's address inputs.
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
