# CLOCK
create_clock -name clk -period 1.0 [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISION
# The comparator decides while the strobe is high, and cmp is sampled half a cycle after the strobe
# falls, so cmp is given that half cycle to reach its registers. The budget counts from the clock at
# the registers.
set_input_delay 0 -clock clk [get_ports cmp]
set_max_delay 0.5 -ignore_clock_latency -from [get_ports cmp]
set_min_delay 0 -ignore_clock_latency -from [get_ports cmp]

# ASYNCHRONOUS INPUTS
# rst_n and cal_start each enter a synchroniser (two and three stages), so only their wire to the first
# stage is bounded.
set_input_delay 0 -clock clk [get_ports {rst_n cal_start}]
set_max_delay 0.5 -ignore_clock_latency -from [get_ports {rst_n cal_start}]
set_false_path -hold -from [get_ports {rst_n cal_start}]

# OUTPUTS TO THE ANALOG SIDE
# Nothing samples the outputs. Each must settle within the half cycle after the edge at its register
# (a rising edge for the flops, a falling edge for the window latches), because the windows and the
# trim step half a cycle apart. A trim bit decided at a rising edge meets the next strobe half a cycle later.
set_output_delay 0 -clock clk [all_outputs]
set_max_delay 0.5 -ignore_clock_latency -to [all_outputs]
