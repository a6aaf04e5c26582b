* timing case: a 50 ns clock and a shorter window than the sequencer's
.param clock_period=50n setup_clocks=12 reset_clocks=20 sample_clocks=45 cal_step_clocks=25 windows=3
.param pitch={(reset_clocks + sample_clocks + 2)*clock_period} sample_time={sample_clocks*clock_period}
