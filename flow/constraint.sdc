# Encoder constraints

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set comparators [get_ports {fine[*] c24 c40 w clo chi}]
set outputs [all_outputs]

# Drive and load ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 $outputs

# Comparator outputs
# They settle within 1.0 ns of the comparators' clock edge, and the encoder takes them on
# the falling edge. Its clock (DCLK) lags the comparators' by 0.5 to 0.7 ns, so their
# outputs can change as early as 0.07 ns after its rising edge, and the minimum is 0.
set_input_delay -clock clk -max 1.0 $comparators
set_input_delay -clock clk -min 0.0 $comparators

# Receiver on DCLK
# It needs 1.0 ns of setup before the next rising edge and 0.2 ns of hold after it.
set_output_delay -clock clk -max 1.0 $outputs
set_output_delay -clock clk -min -0.2 $outputs

# Leave the reset input untimed
# rst_n is asynchronous and reaches only the synchroniser, whose release is timed.
# Its zero input delay only keeps check_setup clean.
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
