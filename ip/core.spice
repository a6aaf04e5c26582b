* Donqs core: sampling capacitors, their switches and the comparator

* Transmission gate
* The NMOS is low-threshold because at 1.7 V and -40 C a standard TG is over 1 Mohm at vdd/2.
* The PMOS stays standard. An lvt PMOS leaks 0.9 nA into the held C2 at ff_hot when vamp
* clips near the upper rail, 0.9 mV a microsecond on 1 pF, which at 14.8 mV/fC moves the
* threshold by about 0.06 fC for every microsecond C2 is held.
.subckt core_tg a b on on_b vdd vss
* 65 kohm worst at 1.0 V and ss_cold, 6 kohm at vpre
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp a on_b b vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends core_tg

* Logic cells
.subckt core_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends core_inv

.subckt core_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
.ends core_nor2

.subckt core vdd vss vamp vpre ib sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec

* Sampling capacitors
* 1 pF each as four 250 fF units for the common-centroid array, kT/C 64 uV
xc2_1 c2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2_2 c2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2_3 c2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc2_4 c2 vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_1 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_2 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_3 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs_4 cs vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd_1 cd vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd_2 cd vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd_3 cd vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcd_4 cd vss sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Sample switches
xs_thr vamp c2 sthr sthr_b vdd vss core_tg
xs_sig vamp cs ssig ssig_b vdd vss core_tg
xs_dum vamp cd sdum sdum_b vdd vss core_tg

* Precharge switches
xp_c2 vpre c2 pre2 pre2_b vdd vss core_tg
xp_cs vpre cs pres pres_b vdd vss core_tg
xp_cd vpre cd pres pres_b vdd vss core_tg

* Bias diode and preamp tail
xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* two units for 10 uA, wide for a low saturation voltage (ptail is 0.12 V at 0.78 V in, ss_cold)
xtail_1 ptail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xtail_2 ptail ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58

* Preamp input quad
* 25 um2 a side for 1 mV sigma. Through the tail node its gate capacitance couples 5.5% of
* a Cs step into the floating C2. That is reversible, so only the balanced state at the
* decision matters, and C2 and Cs must see identical gates.
xin_thr_1 pre_p c2 ptail vss sky130_fd_pr__nfet_01v8 w=10 l=1.25 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin_thr_2 pre_p c2 ptail vss sky130_fd_pr__nfet_01v8 w=10 l=1.25 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin_sig_1 pre_n cs ptail vss sky130_fd_pr__nfet_01v8 w=10 l=1.25 as=2.9 ad=2.9 ps=20.58 pd=20.58
xin_sig_2 pre_n cs ptail vss sky130_fd_pr__nfet_01v8 w=10 l=1.25 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Preamp loads
* 80 kohm for a gain of 8 at tt (9.8 at ss_cold, 6.4 at ff_hot), 170 um a side.
* Each is drawn as eight 21.25 um pieces in series, interleaved with the other side's.
xload_p_1 vdd load_p1 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_p_2 load_p1 load_p2 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_p_3 load_p2 load_p3 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_p_4 load_p3 load_p4 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_p_5 load_p4 load_p5 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_p_6 load_p5 load_p6 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_p_7 load_p6 load_p7 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_p_8 load_p7 pre_p vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_n_1 vdd load_n1 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_n_2 load_n1 load_n2 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_n_3 load_n2 load_n3 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_n_4 load_n3 load_n4 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_n_5 load_n4 load_n5 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_n_6 load_n5 load_n6 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_n_7 load_n6 load_n7 vss sky130_fd_pr__res_high_po w=0.69 l=21.25
xload_n_8 load_n7 pre_n vss sky130_fd_pr__res_high_po w=0.69 l=21.25

* StrongARM
* latch_b is not used, the StrongARM needs one clock phase only.
* inputs 4/0.5 for about 3.5 mV sigma, 0.45 mV at the preamp input
xsa_tail stail latch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsa_in_set xset pre_p stail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsa_in_rst xrst pre_n stail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsa_n_set set_b rst_b xset vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsa_n_rst rst_b set_b xrst vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsa_p_set set_b rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsa_p_rst rst_b set_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsa_r_set set_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsa_r_rst rst_b latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsa_r_xset xset latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xsa_r_xrst xrst latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* Output buffers, SR latch
* The latch's input capacitance depends on its state, so it is kept off the StrongARM
* outputs to avoid hysteresis. Each output sees one identical inverter.
xbuf_set set_b set vdd vss core_inv
xbuf_rst rst_b rst vdd vss core_inv
xsr_set set q q_b vdd vss core_nor2
xsr_rst rst q_b q vdd vss core_nor2
xdec q_b dec vdd vss core_inv

.ends core
