* timing case that gives the sample twice
.param clock_period=100n setup_clocks=12 reset_clocks=18 sample_clocks=60 cal_step_clocks=30 windows=5
.param sample_clocks=45
