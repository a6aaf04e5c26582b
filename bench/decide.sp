* Donqs decide: one master period, three judged windows after different histories
.include ip/channel.spice
.include bench/sensor.spice

.param cinj=50f
* cal_step is nominal here; the control section sets the step for 3.0 fC at the corner
.param cal_step=0.12 reset_release=200n supply_start=1 supply_ramp=1u

* vcall rises 0.1 V during judged window 2; Ccal is on vcalh then, so nothing is injected
.param vcall_move=0.1 vcall_move_time={r0 + 2*pitch + 2.0u}

.include bench/stimulus.spice

* events: +100 fC, 0, -100 fC, +4.5 fC, +1.5 fC in data windows 1 to 5
* Each source adds one step to vq, so the steps stack in series. Windows 2, 4 and 5 are judged.
Vevent1 vq q1 pwl(0 0 {r0 + 1*pitch + 1.0u} 0 {r0 + 1*pitch + 1.0u + 1n} {100f/cinj})
Vevent3 q1 q3 pwl(0 0 {r0 + 3*pitch + 2.0u} 0 {r0 + 3*pitch + 2.0u + 1n} {-100f/cinj})
Vevent4 q3 q4 pwl(0 0 {r0 + 4*pitch + 2.5u} 0 {r0 + 4*pitch + 2.5u + 1n} {4.5f/cinj})
Vevent5 q4 0 pwl(0 0 {r0 + 5*pitch + 1.5u} 0 {r0 + 5*pitch + 1.5u + 1n} {1.5f/cinj})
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
  compose judged values 2 4 5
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

save v(vdd) v(hit) v(valid) i(Vdd) v(in) v(xdut.vamp) v(xdut.vint)
let stop = r0 + 5 * pitch + hit_time + 0.2u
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

* hit is registered 2 clocks after the latch, valid high for the next clock
let vsupply = v(vdd)[0]
let vhalf = 0.5 * vsupply
let t2 = r0 + 2 * pitch + hit_time
let t4 = r0 + 4 * pitch + hit_time
let t5 = r0 + 5 * pitch + hit_time
meas tran hit2 find v(hit) at=$&t2
meas tran hit4 find v(hit) at=$&t4
meas tran hit5 find v(hit) at=$&t5
meas tran valid2 find v(valid) at=$&t2
meas tran valid4 find v(valid) at=$&t4
meas tran valid5 find v(valid) at=$&t5
let correct = (hit2 lt vhalf and valid2 gt vhalf) + (hit4 gt vhalf and valid4 gt vhalf) + (hit5 lt vhalf and valid5 gt vhalf)

* analog supply over whole data windows 1 to 5, plus the budgeted 20 uW of the sequencer
let slots_start = r0 + pitch - 1.8u
let slots_end = slots_start + 5 * pitch
meas tran idd avg i(Vdd) from=$&slots_start to=$&slots_end
let power_analog_uw = -idd * vsupply * 1e6
let power_uw = power_analog_uw + 20
echo "hit2 = $&hit2"
echo "hit4 = $&hit4"
echo "hit5 = $&hit5"
echo "correct = $&correct"
echo "power_analog_uw = $&power_analog_uw"
echo "power_uw = $&power_uw"
.endc
.end
