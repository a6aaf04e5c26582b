* timing case without the window count
.param clock_period=100n setup_clocks=12 reset_clocks=18 sample_clocks=60 cal_step_clocks=30
