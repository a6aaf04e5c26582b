* Donqs top: the 20 fC setting, inputs at 0.95 and 1.05 of the corner's threshold
.include ip/channel.spice
.include bench/sensor.spice

.param cinj=50f
.param cal_step=0.8 reset_release=200n supply_start=1 supply_ramp=1u
.param vcall_move=0 vcall_move_time=100u
.csparam top_step={cal_step}

.include bench/stimulus.spice

* 0.95 and 1.05 of the step on vq, 1 us after R of data windows 1 and 2
* The injection capacitor is set to the corner's Ccal below, so these are 0.95 and 1.05 of
* the corner's threshold.
Vevent1 vq q1 pwl(0 0 {r0 + 1*pitch + 1.0u} 0 {r0 + 1*pitch + 1.0u + 1n} {0.95*cal_step})
Vevent2 q1 0 pwl(0 0 {r0 + 2*pitch + 1.0u} 0 {r0 + 2*pitch + 1.0u + 1n} {1.05*cal_step})
Xsensor in 0 vq sensor cinj={cinj}

.control
* threshold at the corner from the lone Ccal
let ccal = @c.xccal_lone.xdevice.c1[capacitance]
let ccal_ff = ccal * 1e15
let threshold_fc = ccal_ff * top_step
alter @c.xsensor.cinjection[capacitance] = $&ccal
let cinj_ff = @c.xsensor.cinjection[capacitance] * 1e15
echo "ccal_ff = $&ccal_ff"
echo "cinj_ff = $&cinj_ff"
echo "threshold_fc = $&threshold_fc"

* the threshold window and two data windows
save v(vdd) v(hit) v(valid) v(xdut.xcore.c2) v(xdut.xcore.cs) v(xdut.vamp)
let stop = r0 + 2 * pitch + hit_time + 0.2u
tran 2n $&stop 0 20n

let vhalf = 0.5 * v(vdd)[0]
let t1 = r0 + 1 * pitch + hit_time
let t2 = r0 + 2 * pitch + hit_time
let s1 = r0 + 1 * pitch + latch_time
let s2 = r0 + 2 * pitch + latch_time
meas tran hit1 find v(hit) at=$&t1
meas tran hit2 find v(hit) at=$&t2
meas tran valid1 find v(valid) at=$&t1
meas tran valid2 find v(valid) at=$&t2
meas tran c2_1 find v(xdut.xcore.c2) at=$&s1
meas tran cs_1 find v(xdut.xcore.cs) at=$&s1
meas tran c2_2 find v(xdut.xcore.c2) at=$&s2
meas tran cs_2 find v(xdut.xcore.cs) at=$&s2
meas tran vamp_max max v(xdut.vamp) from=$&r0 to=$&stop
meas tran vamp_min min v(xdut.vamp) from=$&r0 to=$&stop
let correct = (hit1 lt vhalf and valid1 gt vhalf) + (hit2 gt vhalf and valid2 gt vhalf)

* V(Cs) - V(C2) at the latch, negative for 0.95 and positive for 1.05 of the threshold
let difference_1_mv = (cs_1 - c2_1) * 1e3
let difference_2_mv = (cs_2 - c2_2) * 1e3
echo "difference_1_mv = $&difference_1_mv"
echo "difference_2_mv = $&difference_2_mv"
echo "vamp_max = $&vamp_max"
echo "vamp_min = $&vamp_min"
echo "correct = $&correct"
.endc
.end
