* Donqs channel: analog blocks, phase drivers and the sequencer in d_cosim

.include integrator.spice
.include gain8.spice
.include core.spice
.include bias.spice
.include drivers.spice
.include ../build/kit/sc_hd_cells.spice

.subckt channel vdd vss in iref vcalh vcall clk rst_n hit valid
+ write_enable address2 address1 address0
+ write_data7 write_data6 write_data5 write_data4 write_data3 write_data2 write_data1 write_data0
+ read_data7 read_data6 read_data5 read_data4 read_data3 read_data2 read_data1 read_data0 refused

* analog chain
Xintegrator vdd vss in vint vmid ib_int mr mr_b mr_ref mr_ref_b calh calh_b call call_b vcalh vcall integrator
Xgain8 vdd vss vint vamp vmid_held ib_gain gsr gsr_b gain8
Xcore vdd vss vamp vpre ib_core sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec core
Xbias vdd vss iref vmid vmid_held vpre ib_int ib_gain ib_core mr_ref mr_ref_b bias

* wire estimates, 0.1 fF/um
Cw_vint vint vss 20f
Cw_vamp vamp vss 30f
Cw_vmid vmid vss 20f
Cw_vmid_held vmid_held vss 20f
Cw_vpre vpre vss 30f
Cw_dec dec vss 5f

* phase drivers
Xdrivers vdd vss mr_i mr_ref_i gsr_i cal_i pre2_i pres_i sthr_i ssig_i sdum_i latch_i
+ mr mr_b mr_ref mr_ref_b gsr gsr_b calh calh_b call call_b pre2 pre2_b pres pres_b
+ sthr sthr_b ssig ssig_b sdum sdum_b latch latch_b drivers

* digital pins through kit buffers
Xclk_buffer clk vss vss vdd vdd clk_buffered sky130_fd_sc_hd__buf_2
Xrst_buffer rst_n vss vss vdd vdd rst_buffered sky130_fd_sc_hd__buf_2
Xhit_buffer hit_i vss vss vdd vdd hit sky130_fd_sc_hd__buf_2
Xvalid_buffer valid_i vss vss vdd vdd valid sky130_fd_sc_hd__buf_2

* register port pins through kit buffers
Xwrite_enable_buffer write_enable vss vss vdd vdd write_enable_buffered sky130_fd_sc_hd__buf_2
Xaddress2_buffer address2 vss vss vdd vdd address2_buffered sky130_fd_sc_hd__buf_2
Xaddress1_buffer address1 vss vss vdd vdd address1_buffered sky130_fd_sc_hd__buf_2
Xaddress0_buffer address0 vss vss vdd vdd address0_buffered sky130_fd_sc_hd__buf_2
Xwrite_data7_buffer write_data7 vss vss vdd vdd write_data7_buffered sky130_fd_sc_hd__buf_2
Xwrite_data6_buffer write_data6 vss vss vdd vdd write_data6_buffered sky130_fd_sc_hd__buf_2
Xwrite_data5_buffer write_data5 vss vss vdd vdd write_data5_buffered sky130_fd_sc_hd__buf_2
Xwrite_data4_buffer write_data4 vss vss vdd vdd write_data4_buffered sky130_fd_sc_hd__buf_2
Xwrite_data3_buffer write_data3 vss vss vdd vdd write_data3_buffered sky130_fd_sc_hd__buf_2
Xwrite_data2_buffer write_data2 vss vss vdd vdd write_data2_buffered sky130_fd_sc_hd__buf_2
Xwrite_data1_buffer write_data1 vss vss vdd vdd write_data1_buffered sky130_fd_sc_hd__buf_2
Xwrite_data0_buffer write_data0 vss vss vdd vdd write_data0_buffered sky130_fd_sc_hd__buf_2
Xread_data7_buffer read_data7_i vss vss vdd vdd read_data7 sky130_fd_sc_hd__buf_2
Xread_data6_buffer read_data6_i vss vss vdd vdd read_data6 sky130_fd_sc_hd__buf_2
Xread_data5_buffer read_data5_i vss vss vdd vdd read_data5 sky130_fd_sc_hd__buf_2
Xread_data4_buffer read_data4_i vss vss vdd vdd read_data4 sky130_fd_sc_hd__buf_2
Xread_data3_buffer read_data3_i vss vss vdd vdd read_data3 sky130_fd_sc_hd__buf_2
Xread_data2_buffer read_data2_i vss vss vdd vdd read_data2 sky130_fd_sc_hd__buf_2
Xread_data1_buffer read_data1_i vss vss vdd vdd read_data1 sky130_fd_sc_hd__buf_2
Xread_data0_buffer read_data0_i vss vss vdd vdd read_data0 sky130_fd_sc_hd__buf_2
Xrefused_buffer refused_i vss vss vdd vdd refused sky130_fd_sc_hd__buf_2

* sequencer; bridges carry its inputs and outputs with real edges
Ato_logic [clk_buffered rst_buffered dec write_enable_buffered
+ address2_buffered address1_buffered address0_buffered
+ write_data7_buffered write_data6_buffered write_data5_buffered write_data4_buffered write_data3_buffered write_data2_buffered write_data1_buffered write_data0_buffered]
+ [clk_d rst_d dec_d write_enable_d address2_d address1_d address0_d
+ write_data7_d write_data6_d write_data5_d write_data4_d write_data3_d write_data2_d write_data1_d write_data0_d] to_logic
Asequencer [clk_d rst_d dec_d write_enable_d address2_d address1_d address0_d
+ write_data7_d write_data6_d write_data5_d write_data4_d write_data3_d write_data2_d write_data1_d write_data0_d]
+ [mr_d mr_ref_d gsr_d cal_d pre2_d pres_d sthr_d ssig_d sdum_d latch_d hit_d valid_d
+ read_data7_d read_data6_d read_data5_d read_data4_d read_data3_d read_data2_d read_data1_d read_data0_d refused_d] sequencer
Afrom_logic [mr_d mr_ref_d gsr_d cal_d pre2_d pres_d sthr_d ssig_d sdum_d latch_d hit_d valid_d
+ read_data7_d read_data6_d read_data5_d read_data4_d read_data3_d read_data2_d read_data1_d read_data0_d refused_d]
+ [mr_i mr_ref_i gsr_i cal_i pre2_i pres_i sthr_i ssig_i sdum_i latch_i hit_i valid_i
+ read_data7_i read_data6_i read_data5_i read_data4_i read_data3_i read_data2_i read_data1_i read_data0_i refused_i] from_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"] delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.ends channel
