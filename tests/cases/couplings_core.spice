* core, extracted by Magic
.subckt core vdd vss latch pre_p pre_n set_b rst_b
X0 xset pre_p stail vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5

Cw0 latch pre_n 7.1333e-16
Cw1 latch pre_p 3.7813e-16
Cw2 set_b xset 1.0e-15
Cw3 xset set_b 2.0807e-16
Cw4 rst_b xrst 9.7419e-16
Cw5 rst_b set_b 2.548e-15
Cw6 pre_p vss 9.0e-15
Cw7 c2 pre_n 7.6108e-16
.ends core
