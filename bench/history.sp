* Donqs history: Cs - C2 after clipped and large windows, and the next period's threshold
.include ip/channel.spice
.include bench/sensor.spice

.param cinj=50f
* cal_step is nominal here; the control section sets the step for 3.0 fC at the corner
.param cal_step=0.12 reset_release=200n supply_start=1 supply_ramp=1u
.param vcall_move=0 vcall_move_time=1000u

.include bench/stimulus.spice
.param period={master_period}

* events, all at R + cal_time, the latest accepted time
* period 1: 3.0 fC, 4.0 fC, +100 fC, 3.0 fC, -100 fC
* period 2: 3.0 fC, 20 fC, 3.0 fC, -100 fC, 3.0 fC
.param t1={r0 + cal_time}
.param t2={t1 + period}
Vevent1 vq q1 pwl(0 0 {t1 + 1*pitch} 0 {t1 + 1*pitch + 1n} {3f/cinj})
Vevent2 q1 q2 pwl(0 0 {t1 + 2*pitch} 0 {t1 + 2*pitch + 1n} {4f/cinj})
Vevent3 q2 q3 pwl(0 0 {t1 + 3*pitch} 0 {t1 + 3*pitch + 1n} {100f/cinj})
Vevent4 q3 q4 pwl(0 0 {t1 + 4*pitch} 0 {t1 + 4*pitch + 1n} {3f/cinj})
Vevent5 q4 q5 pwl(0 0 {t1 + 5*pitch} 0 {t1 + 5*pitch + 1n} {-100f/cinj})
Vevent6 q5 q6 pwl(0 0 {t2 + 1*pitch} 0 {t2 + 1*pitch + 1n} {3f/cinj})
Vevent7 q6 q7 pwl(0 0 {t2 + 2*pitch} 0 {t2 + 2*pitch + 1n} {20f/cinj})
Vevent8 q7 q8 pwl(0 0 {t2 + 3*pitch} 0 {t2 + 3*pitch + 1n} {3f/cinj})
Vevent9 q8 q9 pwl(0 0 {t2 + 4*pitch} 0 {t2 + 4*pitch + 1n} {-100f/cinj})
Vevent10 q9 0 pwl(0 0 {t2 + 5*pitch} 0 {t2 + 5*pitch + 1n} {3f/cinj})
Xsensor in 0 vq sensor cinj={cinj}

* every time comes from the sequencer timing in bench/stimulus.spice
.csparam period={period}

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
let tstop = period + r0 + 5 * pitch + sample_time + 0.2u
tran 2n $&tstop 0 20n

* C2 and Cs at the latch, one clock after the sample, in data windows 1 to 5 of each period
* Each level is interpolated between the two time points around the latch. A latch time
* outside the run voids it.
let c2 = vector(10)
let cs = vector(10)
let failed = 0
let last = length(time) - 1
let k = 0
let p = 0
while p < 2
  let w = 1
  while w <= 5
    let tk = r0 + p * period + w * pitch + sample_time + 0.1u
    let count = floor(mean(time le tk) * length(time) + 0.5)
    if count ge 1 and count le last
      let i = count - 1
      let fraction = (tk - time[i]) / (time[i + 1] - time[i])
      let c2[k] = v(xdut.xcore.c2)[i] + fraction * (v(xdut.xcore.c2)[i + 1] - v(xdut.xcore.c2)[i])
      let cs[k] = v(xdut.xcore.cs)[i] + fraction * (v(xdut.xcore.cs)[i + 1] - v(xdut.xcore.cs)[i])
    else
      let failed = failed + 1
    end
    let k = k + 1
    let w = w + 1
  end
  let p = p + 1
end
let difference = cs - c2

* charge gain from the 4.0 and 3.0 fC windows of period 1
* A chain that no longer responds would give shifts of zero or infinity, so it voids the run.
let gain_v_fc = difference[1] - difference[0]
let gain_mv_fc = gain_v_fc * 1e3
if failed > 0
  echo "history: $&failed latch times were not measured, no figures"
else
  if gain_mv_fc < 5
    echo "history: charge gain $&gain_mv_fc mV/fC, no figures"
  else
    * shifts of Cs - C2 against the undisturbed 3.0 fC window of the same period
    let shift_plus100_fc = (difference[3] - difference[0]) / gain_v_fc
    let shift_20fc_fc = (difference[7] - difference[5]) / gain_v_fc
    let shift_minus100_fc = (difference[9] - difference[5]) / gain_v_fc
    * C2 of period 2 follows a -100 fC window, C2 of period 1 follows none
    let shift_threshold_fc = -(c2[5] - c2[0]) / gain_v_fc
    let shifts = vector(4)
    let shifts[0] = abs(shift_plus100_fc)
    let shifts[1] = abs(shift_20fc_fc)
    let shifts[2] = abs(shift_minus100_fc)
    let shifts[3] = abs(shift_threshold_fc)
    let shift_fc = vecmax(shifts)
    echo "gain_mv_fc = $&gain_mv_fc"
    echo "shift_plus100_fc = $&shift_plus100_fc"
    echo "shift_20fc_fc = $&shift_20fc_fc"
    echo "shift_minus100_fc = $&shift_minus100_fc"
    echo "shift_threshold_fc = $&shift_threshold_fc"
    echo "shift_fc = $&shift_fc"
  end
end
.endc
.end
