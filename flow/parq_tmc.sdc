# Constraints of the test-mode controller, parq_tmc

create_clock -name tm_clk -period 20 [get_ports tm_clk]
set_clock_uncertainty 0.25 [get_clocks tm_clk]

# Tester side
# The tester is assumed to change tm_data on the falling edge of tm_clk, within
# 2 ns of it, so data sees about half a period of setup and of hold at the pins.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {tm_clk tm_data rst_n}]
set_input_delay -clock tm_clk -clock_fall -max 2 [get_ports tm_data]
set_input_delay -clock tm_clk -clock_fall -min -2 [get_ports tm_data]

# Reset
# rst_n comes from the power-on reset and is released at any phase of tm_clk.
# That is safe without a synchroniser, because while tm_data is low every
# register's next state equals its reset value. We tie the port to tm_clk only
# to time it, bound the reset tree to half a period and drop the removal check.
set_input_delay -clock tm_clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Level shifter side
# pass_on and sense_on are static mode lines into parq_ls, whose input we take
# as 10 fF of 5 V gate plus wire. The 5 ns output budget is a margin only,
# since the analog blocks answer in microseconds.
set_load 0.01 [get_ports {pass_on sense_on}]
set_output_delay -clock tm_clk -max 5 [get_ports {pass_on sense_on}]
set_output_delay -clock tm_clk -min 0 [get_ports {pass_on sense_on}]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
