* Donqs history: a 20 fC event in the last data window, then the next period's threshold
.include ip/channel.spice
.include bench/sensor.spice

* the second master period starts 46.7 us after the first
.param r0=3.25u pitch=6.5u period=46.7u cinj=50f
* cal_step is nominal here; the control section sets the step for 3.0 fC at the corner
.param cal_step=0.12 reset_release=200n supply_start=1 supply_ramp=1u
.param vcall_move=0 vcall_move_time=100u

.include bench/stimulus.spice

* 2.6 and 3.4 fC in windows 1 and 2 of both periods, 20 fC in window 6 of the first
Vevent1 vq q1 pwl(0 0 {r0 + 1*pitch + 1.0u} 0 {r0 + 1*pitch + 1.0u + 1n} {2.6f/cinj})
Vevent2 q1 q2 pwl(0 0 {r0 + 2*pitch + 1.0u} 0 {r0 + 2*pitch + 1.0u + 1n} {3.4f/cinj})
Vevent6 q2 q6 pwl(0 0 {r0 + 6*pitch + 1.0u} 0 {r0 + 6*pitch + 1.0u + 1n} {20f/cinj})
Vevent7 q6 q7 pwl(0 0 {period + r0 + 1*pitch + 1.0u} 0 {period + r0 + 1*pitch + 1.0u + 1n} {2.6f/cinj})
Vevent8 q7 0 pwl(0 0 {period + r0 + 2*pitch + 1.0u} 0 {period + r0 + 2*pitch + 1.0u + 1n} {3.4f/cinj})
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

save v(xdut.xcore.c2) v(xdut.xcore.cs)
tran 2n 67.9u 0 20n

* V(Cs) - V(C2) at the latch, R + 4.6 us, windows 1 and 2 of each period
let r = vector(4)
let r[0] = 3.25u + 6.5u + 4.6u
let r[1] = 3.25u + 13u + 4.6u
let r[2] = 46.7u + r[0]
let r[3] = 46.7u + r[1]
let difference = vector(4)
let k = 0
while k < 4
  let tk = r[k]
  meas tran c2k find v(xdut.xcore.c2) at=$&tk
  meas tran csk find v(xdut.xcore.cs) at=$&tk
  let difference[k] = csk - c2k
  let k = k + 1
end

* thresholds by interpolation between 2.6 and 3.4 fC
let first_fc = 2.6 - 0.8 * difference[0] / (difference[1] - difference[0])
let second_fc = 2.6 - 0.8 * difference[2] / (difference[3] - difference[2])
let shift_fc = second_fc - first_fc
echo "first_fc = $&first_fc"
echo "second_fc = $&second_fc"
echo "shift_fc = $&shift_fc"
.endc
.end
