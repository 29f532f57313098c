# trim_ctrl constraints

current_design trim_ctrl

# The channel clock is 3.906 us. The block is constrained at 20 ns so that its
# slack measures the logic's own margin rather than the clock's slowness.
set period 20.0
create_clock -name clk -period $period [get_ports clk]

# tester input
set_input_delay [expr {0.2 * $period}] -clock clk [get_ports trim_mode]

# rst_n comes from the power-on reset with no relation to clk and reaches only the reset
# synchronizer, so it is not timed. The synchronized reset is, by its recovery and removal checks.
set_false_path -from [get_ports rst_n]

# The tester strobes above at the falling edge, half a period ahead of the edge that samples it.
set_input_delay [expr {0.2 * $period}] -clock clk -clock_fall [get_ports above]

# The stored code comes from fuses that settle before reset is released and do not
# change while the block runs, so its paths are not timed.
set_false_path -from [get_ports {fuse_code[*] fuse_valid}]

# trim code and done to the DAC switches and the tester
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
