* timing case with a clock that is not a number
.param clock_period=1O0n setup_clocks=12 reset_clocks=18 sample_clocks=60 cal_step_clocks=30 windows=5
