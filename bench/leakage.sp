* Donqs leakage: threshold shift against the release-to-event time, 1 nA leaking in
.include ip/channel.spice
.include bench/sensor.spice

.param cinj=50f
* setting_fc is the threshold; the control section sets the step for it at the corner
.param setting_fc=3.0 cal_step={setting_fc*1e-15/25f}
.param reset_release=200n supply_start=1 supply_ramp=1u
.param vcall_move=0 vcall_move_time=100u
* same_time=1 puts every event at 1 us, so the spread left is that of the window position
.param same_time=0
.csparam setting_fc={setting_fc}
.csparam lever_fc={(q_gain - q_event)*1e15}

.include bench/stimulus.spice

* Window 1 carries a quarter more than the setting (at least 1 fC more) at 1 us, for the charge
* gain, and is not judged. Windows 2 to 5 carry the setting at 0, 1, 2 and 3 us after R.
* The lever grows with the setting because the chain's gain drifts a little from window to
* window, and a 1 fC lever on 20 fC carries twenty times that drift into the gain.
.param q_event={setting_fc*1e-15} q_gain={q_event + max(1f, 0.25*q_event)}
.param delay2={same_time*1.0u + (1 - same_time)*20n} delay3=1.0u
.param delay4={same_time*1.0u + (1 - same_time)*2.0u} delay5={same_time*1.0u + (1 - same_time)*3.0u}
Vevent1 vq q1 pwl(0 0 {r0 + 1*pitch + 1.0u} 0 {r0 + 1*pitch + 1.0u + 1n} {q_gain/cinj})
Vevent2 q1 q2 pwl(0 0 {r0 + 2*pitch + delay2} 0 {r0 + 2*pitch + delay2 + 1n} {q_event/cinj})
Vevent3 q2 q3 pwl(0 0 {r0 + 3*pitch + delay3} 0 {r0 + 3*pitch + delay3 + 1n} {q_event/cinj})
Vevent4 q3 q4 pwl(0 0 {r0 + 4*pitch + delay4} 0 {r0 + 4*pitch + delay4 + 1n} {q_event/cinj})
Vevent5 q4 0 pwl(0 0 {r0 + 5*pitch + delay5} 0 {r0 + 5*pitch + delay5 + 1n} {q_event/cinj})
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

save v(xdut.xcore.c2) v(xdut.xcore.cs) v(xdut.vamp) v(xdut.vint)
let stop = r0 + 5 * pitch + latch_time + 0.1u
tran 2n $&stop 0 20n

* V(Cs) - V(C2) as the latch rises
* Each measure starts from a value no run can give, so one that failed is caught.
let difference = vector(6)
let missed = 0
let k = 1
while k <= 5
  let tk = r0 + k * pitch + latch_time
  let c2k = 1e3
  let csk = 1e3
  meas tran c2k find v(xdut.xcore.c2) at=$&tk
  meas tran csk find v(xdut.xcore.cs) at=$&tk
  if c2k > 100 or csk > 100
    let missed = missed + 1
  end
  let difference[k] = csk - c2k
  let k = k + 1
end
if missed > 0
  echo "leakage: $&missed windows were not measured"
  quit 1
end

* charge gain from windows 1 and 3, both with the event at 1 us
let gain_mv_fc = (difference[1] - difference[3]) * 1e3 / lever_fc
let shifts = difference[2,5] / (gain_mv_fc * 1e-3)
let shift_fc = vecmax(shifts) - vecmin(shifts)

* threshold error from window 3, whose event equals the setting
let error_fc = -shifts[1]

* swing of the chain over the run, for the gain at the top of the range
let vamp_top = vecmax(v(xdut.vamp))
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
echo "shift_fc = $&shift_fc"
echo "error_fc = $&error_fc"
echo "vamp_top = $&vamp_top"
echo "vint_bottom = $&vint_bottom"
.endc
.end
