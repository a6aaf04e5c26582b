# Sequencer at 10 MHz
current_design sequencer

set period 100.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# 5% derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
