current_design sequencer
create_clock -name clk -period 100.0000 [get_ports {clk}]
