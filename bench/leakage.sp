* Donqs leakage: threshold shift against the release-to-event time, 1 nA leaking in
.include ip/channel.spice
.include bench/sensor.spice

.param cinj=50f
* setting_fc is the threshold; the control section sets the step for it at the corner
.param setting_fc=3.0 cal_step={setting_fc*1e-15/25f}
.param reset_release=200n supply_start=1 supply_ramp=1u
.param vcall_move=0 vcall_move_time=100u
.param reference_period=0
.csparam setting_fc={setting_fc}
.csparam reference_period={reference_period}
.csparam lever_fc={(q_gain - q_event)*1e15}

.include bench/stimulus.spice

* Window 1 carries a quarter more than the setting (at least 1 fC more) at 1 us, for the
* charge gain, and is not judged. Windows 2 to 5 carry the setting at 0, 1, 2 and 3 us after R.
* With reference_period = 1 a second master period carries the same charges with every event
* at 1 us. The integrator's gain falls by about 1% as vint nears the bottom of its range, so
* at 20 fC the threshold moves with the window as much as with the event time, and there each
* window's shift is taken against the same window of the second period. Without it the shift
* is the plain spread over the four windows, which includes the window position.
* The gain lever grows with the setting because a 1 fC lever on 20 fC carries twenty times
* the gain's drift from window to window.
.param q_event={setting_fc*1e-15} q_gain={q_event + max(1f, 0.25*q_event)}
.param delay2=20n delay3=1.0u delay4=2.0u delay5=3.0u
.param r1={r0 + master_period}
Vevent1 vq q1 pwl(0 0 {r0 + 1*pitch + 1.0u} 0 {r0 + 1*pitch + 1.0u + 1n} {q_gain/cinj})
Vevent2 q1 q2 pwl(0 0 {r0 + 2*pitch + delay2} 0 {r0 + 2*pitch + delay2 + 1n} {q_event/cinj})
Vevent3 q2 q3 pwl(0 0 {r0 + 3*pitch + delay3} 0 {r0 + 3*pitch + delay3 + 1n} {q_event/cinj})
Vevent4 q3 q4 pwl(0 0 {r0 + 4*pitch + delay4} 0 {r0 + 4*pitch + delay4 + 1n} {q_event/cinj})
Vevent5 q4 q5 pwl(0 0 {r0 + 5*pitch + delay5} 0 {r0 + 5*pitch + delay5 + 1n} {q_event/cinj})
Vreference1 q5 q6 pwl(0 0 {r1 + 1*pitch + 1.0u} 0 {r1 + 1*pitch + 1.0u + 1n} {q_gain/cinj})
Vreference2 q6 q7 pwl(0 0 {r1 + 2*pitch + 1.0u} 0 {r1 + 2*pitch + 1.0u + 1n} {q_event/cinj})
Vreference3 q7 q8 pwl(0 0 {r1 + 3*pitch + 1.0u} 0 {r1 + 3*pitch + 1.0u + 1n} {q_event/cinj})
Vreference4 q8 q9 pwl(0 0 {r1 + 4*pitch + 1.0u} 0 {r1 + 4*pitch + 1.0u + 1n} {q_event/cinj})
Vreference5 q9 0 pwl(0 0 {r1 + 5*pitch + 1.0u} 0 {r1 + 5*pitch + 1.0u + 1n} {q_event/cinj})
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

save v(xdut.xcore.c2) v(xdut.xcore.cs) v(xdut.vint)
let stop = r0 + reference_period * master_period + 5 * pitch + latch_time + 0.1u
tran 2n $&stop 0 20n

* V(Cs) - V(C2) as the latch rises, windows 1 to 5 of each period
* Each measure starts from a value no run can give, so one that failed is caught.
let difference = vector(12)
let missed = 0
let period = 0
while period <= reference_period
  let k = 1
  while k <= 5
    let tk = r0 + period * master_period + k * pitch + latch_time
    let c2k = 1e3
    let csk = 1e3
    meas tran c2k find v(xdut.xcore.c2) at=$&tk
    meas tran csk find v(xdut.xcore.cs) at=$&tk
    if c2k > 100 or csk > 100
      let missed = missed + 1
    end
    let difference[period * 6 + k] = csk - c2k
    let k = k + 1
  end
  let period = period + 1
end
if missed > 0
  echo "leakage: $&missed windows were not measured"
  quit 1
end

* charge gain from windows 1 and 3 of the first period, both with the event at 1 us
let gain_mv_fc = (difference[1] - difference[3]) * 1e3 / lever_fc
let shifts = difference[2,5] / (gain_mv_fc * 1e-3)
let spread_fc = vecmax(shifts) - vecmin(shifts)
let shift_fc = spread_fc
if reference_period > 0
  let reference = difference[8,11] / (gain_mv_fc * 1e-3)
  let event_time = shifts - reference
  let shift_fc = vecmax(event_time) - vecmin(event_time)
  let position_fc = vecmax(reference) - vecmin(reference)
  echo "position_fc = $&position_fc"
end

* threshold error from window 3 of the first period, whose event equals the setting
let error_fc = -shifts[1]
let vint_bottom = vecmin(v(xdut.vint))

echo "gain_mv_fc = $&gain_mv_fc"
let shift_0us_fc = shifts[0]
let shift_1us_fc = shifts[1]
let shift_2us_fc = shifts[2]
let shift_3us_fc = shifts[3]
echo "shift_0us_fc = $&shift_0us_fc"
echo "shift_1us_fc = $&shift_1us_fc"
echo "shift_2us_fc = $&shift_2us_fc"
echo "shift_3us_fc = $&shift_3us_fc"
echo "spread_fc = $&spread_fc"
echo "shift_fc = $&shift_fc"
echo "error_fc = $&error_fc"
echo "vint_bottom = $&vint_bottom"
.endc
.end
