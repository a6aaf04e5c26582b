* core, extracted by Magic
.subckt core vdd vss latch pre_p pre_n
Cw0 latch pre_n 7.1333e-16
Cw1 latch pre_p 3.78x13e-16
.ends core
