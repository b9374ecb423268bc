# test_logic on PWM at 100 MHz
current_design test_logic

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Each flag clocks its own Johnson counter, which the PWM domain samples through two flops, so the
# flags are clocks of their own, asynchronous to clk. A detector flags at most once a PWM cycle,
# so the counter's own loop gets the PWM period.
create_clock -name xc_flag -period $clk_period [get_ports xc_flag]
create_clock -name dio_flag -period $clk_period [get_ports dio_flag]
set_clock_groups -asynchronous -group clk -group xc_flag -group dio_flag

# rst_n only clears the reset synchronizer, whose release is timed from clk
set_false_path -from [get_ports rst_n]

# outputs
set_output_delay -max [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
