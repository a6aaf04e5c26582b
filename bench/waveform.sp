* Donqs waveform: one master period of the channel against the 3.0 fC setting, for the datasheet's plot
.include ip/channel.spice
.include bench/sensor.spice

.param cinj=50f
* cal_step is nominal here; the control section sets the step for 3.0 fC at the corner
.param cal_step=0.12 reset_release=200n supply_start=1 supply_ramp=1u
.param vcall_move=0 vcall_move_time=1

.include bench/stimulus.spice

* events: +4.5 fC, 0, +1.5 fC, +4.5 fC at the last accepted time, +1.5 fC
Vevent1 vq q1 pwl(0 0 {r0 + 1*pitch + 1.0u} 0 {r0 + 1*pitch + 1.0u + 1n} {4.5f/cinj})
Vevent3 q1 q3 pwl(0 0 {r0 + 3*pitch + 2.0u} 0 {r0 + 3*pitch + 2.0u + 1n} {1.5f/cinj})
Vevent4 q3 q4 pwl(0 0 {r0 + 4*pitch + 3.0u} 0 {r0 + 4*pitch + 3.0u + 1n} {4.5f/cinj})
Vevent5 q4 0 pwl(0 0 {r0 + 5*pitch + 0.5u} 0 {r0 + 5*pitch + 0.5u + 1n} {1.5f/cinj})
Xsensor in 0 vq sensor cinj={cinj}

.control
* calibration step for 3.0 fC at the corner, from the lone Ccal
let ccal = @c.xccal_lone.xdevice.c1[capacitance]
let cal_step_v = 3.0e-15 / ccal
let cal_step_start = cal_step_v * supply_start
alter @Vcal_step[pwl] = [ 0 $&cal_step_start $&supply_ramp $&cal_step_v ]
let ccal_ff = ccal * 1e15
echo "ccal_ff = $&ccal_ff"
echo "cal_step_v = $&cal_step_v"

save v(vdd) v(hit) v(valid) v(xdut.vint) v(xdut.vamp) v(xdut.xcore.c2) v(xdut.xcore.cs)
+ v(xdut.mr) v(xdut.gsr) v(xdut.calh) v(xdut.sthr) v(xdut.ssig) v(xdut.latch)
let stop = r0 + 5 * pitch + hit_time + 0.2u
tran 2n $&stop 0 20n

* hit is registered 2 clocks after the latch, valid high for the next clock
let vhalf = 0.5 * v(vdd)[0]
let t1 = r0 + 1 * pitch + hit_time
let t2 = r0 + 2 * pitch + hit_time
let t3 = r0 + 3 * pitch + hit_time
let t4 = r0 + 4 * pitch + hit_time
let t5 = r0 + 5 * pitch + hit_time
meas tran hit1 find v(hit) at=$&t1
meas tran hit2 find v(hit) at=$&t2
meas tran hit3 find v(hit) at=$&t3
meas tran hit4 find v(hit) at=$&t4
meas tran hit5 find v(hit) at=$&t5
meas tran valid1 find v(valid) at=$&t1
meas tran valid5 find v(valid) at=$&t5
let correct = (hit1 gt vhalf) + (hit2 lt vhalf) + (hit3 lt vhalf) + (hit4 gt vhalf) + (hit5 lt vhalf)
let strobed = (valid1 gt vhalf) + (valid5 gt vhalf)
echo "correct = $&correct"
echo "strobed = $&strobed"

* the plot's data, on the 2 ns grid
linearize
set wr_singlescale
set wr_vecnames
wrdata waveform.txt v(xdut.vint) v(xdut.vamp) v(xdut.xcore.c2) v(xdut.xcore.cs) v(xdut.mr) v(xdut.gsr) v(xdut.calh) v(xdut.sthr) v(xdut.ssig) v(xdut.latch) v(hit) v(valid)
.endc
.end
