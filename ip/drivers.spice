* Phase drivers: true and complement phases for the channel switches

* inverter
.subckt drivers_inv in out vdd vss wn=0.42 wp=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends drivers_inv

* always-on transmission gate
.subckt drivers_pass a b vdd vss wn=0.42 wp=0.42
xn b vdd a vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp b vss a vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends drivers_pass

* two-input NOR
.subckt drivers_nor2 a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
.ends drivers_nor2

* True and complement outputs from one input. Both paths have one stage
* after the input inverter (an inverter on one side, a pass gate on the
* other), and a weak latch between the two middle nodes pulls their edges
* together.
.subckt drivers_pair in x x_b vdd vss wnx=0.42 wpx=0.84 wnb=0.42 wpb=0.84 wmid=0.42 wpass=0.42
xin in in_b vdd vss drivers_inv wn=0.42 wp=0.84
xmid in_b mid_true vdd vss drivers_inv wn={wmid} wp={2*wmid}
xpass in_b mid_comp vdd vss drivers_pass wn={wpass} wp={3*wpass}
xkeep1 mid_true mid_comp vdd vss drivers_inv wn=0.42 wp=0.42 l=0.5
xkeep2 mid_comp mid_true vdd vss drivers_inv wn=0.42 wp=0.42 l=0.5
xout mid_comp x vdd vss drivers_inv wn={wnx} wp={wpx}
xout_b mid_true x_b vdd vss drivers_inv wn={wnb} wp={wpb}
.ends drivers_pair

.subckt drivers vdd vss mr_i mr_ref_i gsr_i cal_i pre2_i pres_i sthr_i ssig_i sdum_i latch_i
+ mr mr_b mr_ref mr_ref_b gsr gsr_b calh calh_b call call_b pre2 pre2_b pres pres_b
+ sthr sthr_b ssig ssig_b sdum sdum_b latch latch_b

* S1 gate, 150 fF
xmr mr_i mr mr_b vdd vss drivers_pair wnx=3 wpx=7 wnb=0.42 wpb=0.84 wmid=0.42 wpass=1.5
* 15 fF each
xmr_ref mr_ref_i mr_ref mr_ref_b vdd vss drivers_pair wnx=0.42 wpx=0.84 wnb=0.42 wpb=0.84
* 20 fF each
xgsr gsr_i gsr gsr_b vdd vss drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
xsthr sthr_i sthr sthr_b vdd vss drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
xssig ssig_i ssig ssig_b vdd vss drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
xsdum sdum_i sdum sdum_b vdd vss drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
* 30 fF each
xpre2 pre2_i pre2 pre2_b vdd vss drivers_pair wnx=0.7 wpx=1.4 wnb=0.7 wpb=1.4
xpres pres_i pres pres_b vdd vss drivers_pair wnx=0.7 wpx=1.4 wnb=0.7 wpb=1.4
* StrongARM clock, 40 fF each
xlatch latch_i latch latch_b vdd vss drivers_pair wnx=0.9 wpx=1.8 wnb=0.9 wpb=1.8

* cal break-before-make
* Each NOR waits for the other phase to fall through a slow chain from the
* final output, so the non-overlap covers the pair drivers as well.
xcal_in cal_i cal_n vdd vss drivers_inv
xcal_buf cal_n cal_p vdd vss drivers_inv
xnor_high cal_n low_late high_set vdd vss drivers_nor2
xnor_low cal_p high_late low_set vdd vss drivers_nor2
xhigh_sense calh high_delay1 vdd vss drivers_inv
xhigh_delay2 high_delay1 high_delay2 vdd vss drivers_inv wn=0.42 wp=0.84 l=2
xhigh_delay3 high_delay2 high_delay3 vdd vss drivers_inv wn=0.42 wp=0.84 l=2
xhigh_delay4 high_delay3 high_late vdd vss drivers_inv
xlow_sense call low_delay1 vdd vss drivers_inv
xlow_delay2 low_delay1 low_delay2 vdd vss drivers_inv wn=0.42 wp=0.84 l=2
xlow_delay3 low_delay2 low_delay3 vdd vss drivers_inv wn=0.42 wp=0.84 l=2
xlow_delay4 low_delay3 low_late vdd vss drivers_inv
* 15 fF each
xcalh high_set calh calh_b vdd vss drivers_pair wnx=0.42 wpx=0.84 wnb=0.42 wpb=0.84
xcall low_set call call_b vdd vss drivers_pair wnx=0.42 wpx=0.84 wnb=0.42 wpb=0.84

.ends drivers
