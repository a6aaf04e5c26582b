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

* Breakpoints around each judged latch edge; the control section fills in the points, unless
* strobe_steps = 0 (ngspice's own step control, which moved the flip point by up to 0.9 mV)
.param strobe_steps=1 strobe_start=0.5n strobe_end=4.5n strobe_step=0.03n
.csparam strobe_steps={strobe_steps}
.csparam strobe_start={strobe_start}
.csparam strobe_end={strobe_end}
.csparam strobe_step={strobe_step}
Vstrobe strobe 0 pwl(0 0 1 0)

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

* breakpoints every strobe_step from strobe_start to strobe_end after each judged latch's clock edge
if strobe_steps > 0
  compose offsets start=$&strobe_start stop=$&strobe_end step=$&strobe_step
  compose judged values 1 2
  let count = length(offsets)
  let points = vector(2 + 2 * count * length(judged))
  let points[0] = 0
  let points[1] = 0
  let index = 2
  let w = 0
  while w < length(judged)
    let edge = r0 + judged[w] * pitch + latch_time
    let k = 0
    while k < count
      let points[index] = edge + offsets[k]
      let points[index + 1] = (k % 2) * 1m
      let index = index + 2
      let k = k + 1
    end
    let w = w + 1
  end
  alter @Vstrobe[pwl] = points
end

* the threshold window and two data windows
save v(vdd) v(hit) v(valid) v(xdut.xcore.c2) v(xdut.xcore.cs) v(xdut.vamp)
let stop = r0 + 2 * pitch + hit_time + 0.2u
tran 2n $&stop 0 20n

* every judged latch edge must have run on the breakpoints
if strobe_steps > 0
  let strobe_points = length(time)
  let w = 0
  while w < length(judged)
    let window_start = r0 + judged[w] * pitch + latch_time + strobe_start
    let inside = (time ge window_start) * (time le window_start + strobe_end - strobe_start)
    let strobe_points = min(strobe_points, mean(inside) * length(inside))
    let w = w + 1
  end
  echo "strobe_points = $&strobe_points"
  if strobe_points < count
    echo "breakpoints around the latch were not taken"
    quit 1
  end
end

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
