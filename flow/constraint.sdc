# Sequencer at its fastest clock, 10.1 MHz
current_design sequencer

set period 99.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_input_delay $io_delay -clock clk [get_ports {dec write_enable address[*] write_data[*]}]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# The Liberty gives no fanout limit, so the flow buffers and reports against this one
set_max_fanout 20 [current_design]

# Reset
# rst_n only reaches the synchroniser, which it clears at once, so its path is not timed.
# Every other flip-flop is cleared by the synchroniser's output, a path launched on clk,
# and OpenSTA times its recovery and removal at each of them (path group asynchronous).
set_false_path -from [get_ports rst_n]
set ::sta_recovery_removal_checks_enabled 1

# 5% derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
