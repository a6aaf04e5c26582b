* Donqs bench drive: supply, reference, calibration levels, clock and reset
* A deck sets cal_step (V across Ccal, vcalh - vcall), reset_release, supply_start (1, or 0
* for a ramp from zero over supply_ramp), and vcall_move at vcall_move_time (0 for none).

* Sequencer timing at its reset values. r0 is the first release, 32 clocks after the first
* rising clock edge that sees rst_n high: two for the reset synchroniser, then setup and reset.
* Decks and bench/timing.py take every time from these.
.param clock_period=100n setup_clocks=12 reset_clocks=18 sample_clocks=60 cal_step_clocks=30 windows=5
.param pitch={(reset_clocks + sample_clocks + 2)*clock_period} sample_time={sample_clocks*clock_period}
.param latch_time={sample_time + clock_period} hit_time={sample_time + 3.5*clock_period}
.param cal_time={cal_step_clocks*clock_period}
.param master_period={(setup_clocks + (windows + 1)*(reset_clocks + sample_clocks + 2))*clock_period}
.param r0={50n + ceil((reset_release - 50n)/clock_period)*clock_period + (2 + setup_clocks + reset_clocks)*clock_period}
.csparam r0={r0}
.csparam pitch={pitch}
.csparam sample_time={sample_time}
.csparam latch_time={latch_time}
.csparam hit_time={hit_time}
.csparam windows={windows}
.csparam master_period={master_period}

Vdd vdd 0 pwl(0 {vdd*supply_start} {supply_ramp} {vdd})
Iref vdd iref pwl(0 {5u*supply_start} {supply_ramp} 5u)

* calibration levels through 1 kohm
* vcalh stays put and the threshold is programmed on vcall. At 1.25 V the 0.8 V step of
* the 20 fC setting leaves vcall at 0.45 V, inside the rails at 1.7 V.
.param vcalh_level=1.25
Vcalh vcalh_source 0 pwl(0 {vcalh_level*supply_start} {supply_ramp} {vcalh_level})
Rcalh vcalh_source vcalh 1k
Vcall vcall_level 0 pwl(0 {vcalh_level*supply_start} {supply_ramp} {vcalh_level}
+ {vcall_move_time} {vcalh_level} {vcall_move_time + 1u} {vcalh_level + vcall_move})
Vcal_step vcall_level vcall_source pwl(0 {cal_step*supply_start} {supply_ramp} {cal_step})
Rcall vcall_source vcall 1k

* Lone copy of Ccal. A deck that means a given threshold reads Ccal at the corner from
* @c.xccal_lone.xdevice.c1[capacitance] and alters Vcal_step's pwl before its transient.
* An ac run with alterparam and reset would restart the sequencer's VVP, which can run only
* once in an ngspice process, and the instance value equals what an ac run reads.
.csparam supply_start={supply_start}
.csparam supply_ramp={supply_ramp}
.include ../build/bench/ccal.spice
Xccal_lone 0 0 ccal_lone

* clock and reset through 50 ohm, 1 ns edges
Vclk clk_source 0 pulse(0 {vdd} 50n 1n 1n {clock_period/2 - 1n} {clock_period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {reset_release} 0 {reset_release + 1n} {vdd})
Rrst rst_source rst_n 50

* register port held idle through 50 ohm; a deck writes by altering these pwl sources
Vwrite_enable write_enable_source 0 pwl(0 0 1 0)
Rwrite_enable write_enable_source write_enable 50
Vaddress2 address2_source 0 pwl(0 0 1 0)
Raddress2 address2_source address2 50
Vaddress1 address1_source 0 pwl(0 0 1 0)
Raddress1 address1_source address1 50
Vaddress0 address0_source 0 pwl(0 0 1 0)
Raddress0 address0_source address0 50
Vwrite_data7 write_data7_source 0 pwl(0 0 1 0)
Rwrite_data7 write_data7_source write_data7 50
Vwrite_data6 write_data6_source 0 pwl(0 0 1 0)
Rwrite_data6 write_data6_source write_data6 50
Vwrite_data5 write_data5_source 0 pwl(0 0 1 0)
Rwrite_data5 write_data5_source write_data5 50
Vwrite_data4 write_data4_source 0 pwl(0 0 1 0)
Rwrite_data4 write_data4_source write_data4 50
Vwrite_data3 write_data3_source 0 pwl(0 0 1 0)
Rwrite_data3 write_data3_source write_data3 50
Vwrite_data2 write_data2_source 0 pwl(0 0 1 0)
Rwrite_data2 write_data2_source write_data2 50
Vwrite_data1 write_data1_source 0 pwl(0 0 1 0)
Rwrite_data1 write_data1_source write_data1 50
Vwrite_data0 write_data0_source 0 pwl(0 0 1 0)
Rwrite_data0 write_data0_source write_data0 50

Xdut vdd 0 in iref vcalh vcall clk rst_n hit valid write_enable address2 address1 address0
+ write_data7 write_data6 write_data5 write_data4 write_data3 write_data2 write_data1 write_data0
+ read_data7 read_data6 read_data5 read_data4 read_data3 read_data2 read_data1 read_data0 refused channel

* The analog chain starts in its reset state, where the last master period left it. At the
* operating point every phase is low, so S1, S2 and mr_ref are open and these nodes float;
* starting them at 0 V would kick vmid, which takes microseconds to recover.
.ic v(xdut.xintegrator.vhold)={0.5*vdd*supply_start} v(in)={0.5*vdd*supply_start}
+ v(xdut.vint)={0.5*vdd*supply_start} v(xdut.xgain8.sum)={0.5*vdd*supply_start}
+ v(xdut.vamp)={0.5*vdd*supply_start} v(xdut.vmid_held)={0.5*vdd*supply_start}
