* Donqs start-up: supply and reference ramp from zero, then the first two data windows
.include ip/channel.spice
.include bench/sensor.spice

* reset held 9 us after the ramp ends, as the datasheet asks, so r0 = 13.25 us
.param cinj=50f
* cal_step is nominal here; the control section sets the step for 3.0 fC at the corner
.param cal_step=0.12 reset_release=10u supply_start=0 supply_ramp=1u
.param vcall_move=0 vcall_move_time=100u

* supply, reference and levels ramp over 1 us from zero; no operating point is solved
.include bench/stimulus.spice

* 4.5 fC in data window 1, nothing in data window 2
Vevent1 vq 0 pwl(0 0 {r0 + 1*pitch + 1.5u} 0 {r0 + 1*pitch + 1.5u + 1n} {4.5f/cinj})
Xsensor in 0 vq sensor cinj={cinj} leak_on=0

* Breakpoints around each judged latch edge; the control section fills in the points, unless
* strobe_steps = 0 (ngspice's own step control, which moved the flip point by up to 0.9 mV)
.param strobe_steps=1 strobe_start=0.5n strobe_end=4.5n strobe_step=0.03n
.csparam strobe_steps={strobe_steps}
.csparam strobe_start={strobe_start}
.csparam strobe_end={strobe_end}
.csparam strobe_step={strobe_step}
Vstrobe strobe 0 pwl(0 0 1 0)

.control
* calibration step for 3.0 fC at the corner, from the lone Ccal
let ccal = @c.xccal_lone.xdevice.c1[capacitance]
let cal_step_v = 3.0e-15 / ccal
let cal_step_start = cal_step_v * supply_start
alter @Vcal_step[pwl] = [ 0 $&cal_step_start $&supply_ramp $&cal_step_v ]
let ccal_ff = ccal * 1e15
echo "ccal_ff = $&ccal_ff"
echo "cal_step_v = $&cal_step_v"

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

save v(vdd) v(hit) v(valid)
let stop = r0 + 2 * pitch + hit_time + 0.2u
tran 2n $&stop 0 20n uic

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

let vhalf = 0.5 * v(vdd)[length(v(vdd)) - 1]
let t1 = r0 + 1 * pitch + hit_time
let t2 = r0 + 2 * pitch + hit_time
meas tran hit1 find v(hit) at=$&t1
meas tran hit2 find v(hit) at=$&t2
meas tran valid1 find v(valid) at=$&t1
meas tran valid2 find v(valid) at=$&t2
let first_ok = (hit1 gt vhalf and valid1 gt vhalf) and (hit2 lt vhalf and valid2 gt vhalf)
echo "hit1 = $&hit1"
echo "hit2 = $&hit2"
echo "first_ok = $&first_ok"
.endc
.end
