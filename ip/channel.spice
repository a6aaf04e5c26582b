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

* The register port meets the sequencer through the bridges alone. A kit buffer on each of
* its 21 bits cost half again the CPU time of every channel run and changed nothing that the
* analog chain sees; the dac_bridge still gives the outputs 1 ns edges.

* sequencer; bridges carry its inputs and outputs with real edges
Ato_logic [clk_buffered rst_buffered dec write_enable
+ address2 address1 address0
+ write_data7 write_data6 write_data5 write_data4 write_data3 write_data2 write_data1 write_data0]
+ [clk_d rst_d dec_d write_enable_d address2_d address1_d address0_d
+ write_data7_d write_data6_d write_data5_d write_data4_d write_data3_d write_data2_d write_data1_d write_data0_d] to_logic
Asequencer [clk_d rst_d dec_d write_enable_d address2_d address1_d address0_d
+ write_data7_d write_data6_d write_data5_d write_data4_d write_data3_d write_data2_d write_data1_d write_data0_d]
+ [mr_d mr_ref_d gsr_d cal_d pre2_d pres_d sthr_d ssig_d sdum_d latch_d hit_d valid_d
+ read_data7_d read_data6_d read_data5_d read_data4_d read_data3_d read_data2_d read_data1_d read_data0_d refused_d] sequencer
Afrom_logic [mr_d mr_ref_d gsr_d cal_d pre2_d pres_d sthr_d ssig_d sdum_d latch_d hit_d valid_d
+ read_data7_d read_data6_d read_data5_d read_data4_d read_data3_d read_data2_d read_data1_d read_data0_d refused_d]
+ [mr_i mr_ref_i gsr_i cal_i pre2_i pres_i sthr_i ssig_i sdum_i latch_i hit_i valid_i
+ read_data7 read_data6 read_data5 read_data4 read_data3 read_data2 read_data1 read_data0 refused] from_logic
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"] delay=100p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.ends channel
