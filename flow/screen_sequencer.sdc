# Screen sequencer constraints

# Define the clock
create_clock -name clk -period 10.0 [get_ports clk]

# Set port drive and load (10 fF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the user side
# The user inputs and the release of rst_n come from SoC registers on clk, so they get a plain
# 30% of the period. rst_n is asserted asynchronously and released by the SoC's reset
# synchroniser, so its recovery and removal are timed like the other inputs.
set user_inputs [get_ports {addr_in[*] din_in[*] we_in code_in[*] rst_n}]
set_input_delay 3.0 -clock clk $user_inputs

# Time the macro's read data
# The read access limit puts dout at most 4.5 ns after the edge. The macro gives no hold
# figure for dout, so its earliest change is taken at the edge itself.
set_input_delay -max 4.5 -clock clk [get_ports {dout[*]}]
set_input_delay -min 0.0 -clock clk [get_ports {dout[*]}]

# Time the macro's inputs
# The macro registers addr, din, we and code on the same edge, in kit registers behind an
# input buffer, so 1 ns stands for the buffer and the register's setup. Their hold time is
# taken as zero.
set macro_inputs [get_ports {addr[*] din[*] we code[*]}]
set_output_delay -max 1.0 -clock clk $macro_inputs
set_output_delay -min 0.0 -clock clk $macro_inputs

# Time the results
set_output_delay 3.0 -clock clk [get_ports {screen_done screen_fail screen_code[*]}]

# Bound the asynchronous test pin
# test enters through the two-flop synchroniser, so it has no clock. One period bounds its
# wire to the first stage, and the hold check is removed.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports test]
set_false_path -hold -from [get_ports test]

# Derate early and late paths by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
