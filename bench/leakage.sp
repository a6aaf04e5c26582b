* Donqs leakage: threshold shift against the release-to-event time, 1 nA leaking in
.include ip/channel.spice
.include bench/sensor.spice

.param r0=3.25u pitch=6.5u cinj=50f
* setting_fc is the threshold; the control section sets the step for it at the corner
.param setting_fc=3.0 cal_step={setting_fc*1e-15/25f}
.param reset_release=200n supply_start=1 supply_ramp=1u
.csparam setting_fc={setting_fc}
.param vcall_move=0 vcall_move_time=100u

.include bench/stimulus.spice

* window 1 is unmeasured, so every measured window follows a window at the setting
* windows 2 to 5 carry the setting at 0, 1, 2 and 3 us after R; window 6 carries 1 fC more at 1 us
.param q_event={setting_fc*1e-15}
Vevent1 vq q1 pwl(0 0 {r0 + 1*pitch + 1.0u} 0 {r0 + 1*pitch + 1.0u + 1n} {q_event/cinj})
Vevent2 q1 q2 pwl(0 0 {r0 + 2*pitch + 20n} 0 {r0 + 2*pitch + 21n} {q_event/cinj})
Vevent3 q2 q3 pwl(0 0 {r0 + 3*pitch + 1.0u} 0 {r0 + 3*pitch + 1.0u + 1n} {q_event/cinj})
Vevent4 q3 q4 pwl(0 0 {r0 + 4*pitch + 2.0u} 0 {r0 + 4*pitch + 2.0u + 1n} {q_event/cinj})
Vevent5 q4 q5 pwl(0 0 {r0 + 5*pitch + 3.0u} 0 {r0 + 5*pitch + 3.0u + 1n} {q_event/cinj})
Vevent6 q5 0 pwl(0 0 {r0 + 6*pitch + 1.0u} 0 {r0 + 6*pitch + 1.0u + 1n} {(q_event + 1f)/cinj})
Xsensor in 0 vq sensor cinj={cinj}

.control
* calibration step for the setting at the corner, from the lone Ccal
let ccal = @c.xccal_lone.xdevice.c1[capacitance]
let cal_step_v = setting_fc * 1e-15 / ccal
let cal_step_start = cal_step_v * supply_start
alter @Vcal_step[pwl] = [ 0 $&cal_step_start $&supply_ramp $&cal_step_v ]
let ccal_ff = ccal * 1e15
echo "ccal_ff = $&ccal_ff"
echo "cal_step_v = $&cal_step_v"

save v(xdut.xcore.c2) v(xdut.xcore.cs)
tran 2n 46.9u 0 20n

* V(Cs) - V(C2) as the latch rises, R + 4.6 us
let r = 3.25u + vector(7) * 6.5u + 4.6u
let difference = vector(7)
let k = 2
while k <= 6
  let tk = r[k]
  meas tran c2k find v(xdut.xcore.c2) at=$&tk
  meas tran csk find v(xdut.xcore.cs) at=$&tk
  let difference[k] = csk - c2k
  let k = k + 1
end

* charge gain from the two windows with events at 1 us, 1 fC apart
let gain_mv_fc = (difference[6] - difference[3]) * 1e3
let shifts = difference[2,5] / (gain_mv_fc * 1e-3)
let shift_fc = vecmax(shifts) - vecmin(shifts)
echo "gain_mv_fc = $&gain_mv_fc"
let shift_0us_fc = shifts[0]
let shift_1us_fc = shifts[1]
let shift_2us_fc = shifts[2]
let shift_3us_fc = shifts[3]
echo "shift_0us_fc = $&shift_0us_fc"
echo "shift_1us_fc = $&shift_1us_fc"
echo "shift_2us_fc = $&shift_2us_fc"
echo "shift_3us_fc = $&shift_3us_fc"
echo "shift_fc = $&shift_fc"
.endc
.end
