# Kit devices of the core, drawn by Magic's sky130 generators into build/devices
# (one GDS file a cell). core.py places them and draws everything else.

proc device {name type params} {
    load $name -silent
    box 0 0 0 0
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    gds write $name.gds
}

file mkdir build/devices
cd build/devices

# Transistors, one finger each, no guard ring (the taps are drawn by core.py)
device tg_n    sky130_fd_pr__nfet_01v8_lvt {w 2 l 0.15 guard 0}
device tg_p    sky130_fd_pr__pfet_01v8 {w 4 l 0.15 guard 0}
device mirror  sky130_fd_pr__nfet_01v8 {w 4 l 1 guard 0}
device quad    sky130_fd_pr__nfet_01v8 {w 10 l 1.25 guard 0}
device sa_tail sky130_fd_pr__nfet_01v8 {w 2 l 0.15 guard 0}
device sa_in   sky130_fd_pr__nfet_01v8 {w 4 l 0.5 guard 0}
device sa_n    sky130_fd_pr__nfet_01v8 {w 1 l 0.15 guard 0}
device sa_p    sky130_fd_pr__pfet_01v8 {w 2 l 0.15 guard 0}
device small_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 guard 0}
device small_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 guard 0}

# One eighth of a preamp load
device load sky130_fd_pr__res_high_po_0p69 {w 0.69 l 21.25 guard 0}

quit -noprompt
