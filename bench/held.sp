* Donqs held: decisions and threshold error with the integrator near both ends of its range
.include ip/channel.spice
.include bench/sensor.spice

.param cinj=50f
* cal_step is nominal here; the control section sets the step for 3.0 fC at the corner
.param cal_step=0.12 reset_release=200n supply_start=1 supply_ramp=1u
.param vcall_move=0 vcall_move_time=1000u

.include bench/stimulus.spice

* Every event at R + 1 us. Data window 1 takes the integrator to the negative end, window 4
* to the positive end, and windows 2, 3 and 5 carry judged packets.
*   -230 fC, 4.5 fC, 1.5 fC, +367.5 fC, 4.5 fC
* With 1 nA leaking since S1 opened, 2 us before the threshold window's release, and the
* 3 fC calibration charge, the judged samples hold -198.5, -189 and +199 fC. Windows 2 and 5
* follow a clipped window, so their thresholds also carry what that window leaves behind.
.param load_low=-230f load_high=367.5f
.param t1={r0 + 1.0u}
Vload_low vq q1 pwl(0 0 {t1 + pitch} 0 {t1 + pitch + 1n} {load_low/cinj})
Vpacket2 q1 q2 pwl(0 0 {t1 + 2*pitch} 0 {t1 + 2*pitch + 1n} {4.5f/cinj})
Vpacket3 q2 q3 pwl(0 0 {t1 + 3*pitch} 0 {t1 + 3*pitch + 1n} {1.5f/cinj})
Vload_high q3 q4 pwl(0 0 {t1 + 4*pitch} 0 {t1 + 4*pitch + 1n} {load_high/cinj})
Vpacket5 q4 0 pwl(0 0 {t1 + 5*pitch} 0 {t1 + 5*pitch + 1n} {4.5f/cinj})
Xsensor in 0 vq sensor cinj={cinj}

.csparam load_low_fc={load_low*1e15}
.csparam load_high_fc={load_high*1e15}

.control
* calibration step for 3.0 fC at the corner, from the lone Ccal
let ccal = @c.xccal_lone.xdevice.c1[capacitance]
let cal_step_v = 3.0e-15 / ccal
let cal_step_start = cal_step_v * supply_start
alter @Vcal_step[pwl] = [ 0 $&cal_step_start $&supply_ramp $&cal_step_v ]
let ccal_ff = ccal * 1e15
echo "ccal_ff = $&ccal_ff"
echo "cal_step_v = $&cal_step_v"

save v(vdd) v(hit) v(valid) v(xdut.vint) v(xdut.xcore.c2) v(xdut.xcore.cs)
let stop = r0 + 5 * pitch + hit_time + 0.2u
tran 2n $&stop 0 20n

* charge of every window's event, and the judged windows
let charges = vector(6)
let charges[1] = load_low_fc
let charges[2] = 4.5
let charges[3] = 1.5
let charges[4] = load_high_fc
let charges[5] = 4.5
compose judged values 2 3 5

* Cs - C2 as the latch rises, the decision, and the integrator's own charge gain from the
* slope of vint under the 1 nA leakage over the last 2 us before the sample. Each measure
* starts from a value no run can give, so one that failed is caught.
let count = length(judged)
let gaps = vector(count)
let slopes = vector(count)
let right = vector(count)
let vint_sample = vector(count)
let vhalf = 0.5 * v(vdd)[0]
let missed = 0
let j = 0
while j lt count
  let w = judged[j]
  let t_release = r0 + w * pitch
  let t_slope = t_release + sample_time - 2.0u
  let t_before = t_release + sample_time - 20n
  let t_latch = t_release + latch_time
  let t_hit = t_release + hit_time
  let c2_latch = 1e3
  let cs_latch = 1e3
  let vint_slope = 1e3
  let vint_before = 1e3
  let hit_level = 1e3
  let valid_level = 1e3
  meas tran c2_latch find v(xdut.xcore.c2) at=$&t_latch
  meas tran cs_latch find v(xdut.xcore.cs) at=$&t_latch
  meas tran vint_slope find v(xdut.vint) at=$&t_slope
  meas tran vint_before find v(xdut.vint) at=$&t_before
  meas tran hit_level find v(hit) at=$&t_hit
  meas tran valid_level find v(valid) at=$&t_hit
  if c2_latch > 100 or cs_latch > 100 or vint_slope > 100 or vint_before > 100 or hit_level > 100 or valid_level > 100
    let missed = missed + 1
  end
  let gaps[j] = cs_latch - c2_latch
  let slopes[j] = (vint_slope - vint_before) / ((t_before - t_slope) * 1e-9 * 1e15)
  let vint_sample[j] = vint_before

  * right when valid is high and hit matches the packet against 3.0 fC
  let expect_hit = charges[w] gt 3.0
  let hit_seen = hit_level gt vhalf
  let valid_seen = valid_level gt vhalf
  let right[j] = valid_seen * (1 - abs(hit_seen - expect_hit))
  let j = j + 1
end
if missed > 0
  echo "held: $&missed windows were not measured"
  quit 1
end
if vecmin(slopes) le 0
  echo "held: vint does not follow the leakage, no figures"
  quit 1
end

* Windows 2 and 3 hold nearly the same charge, so Cs - C2 between their packets gives the
* chain's charge gain at the negative end. The gain stage and the comparator never see the
* held charge, so the gain in each judged window is that gain scaled by the integrator's own,
* and the threshold is where Cs - C2 would cross zero with it.
let pair_gain = (gaps[0] - gaps[1]) / (charges[2] - charges[3])
let pair_slope = 0.5 * (slopes[0] + slopes[1])
if pair_gain le 0
  echo "held: the pair of windows gives no charge gain, no figures"
  quit 1
end
let errors = vector(count)
let j = 0
while j lt count
  let w = judged[j]
  let gain = pair_gain * slopes[j] / pair_slope
  let errors[j] = charges[w] - gaps[j] / gain - 3.0

  * charge on the integrator at the sample: events so far, the calibration charge and 1 nA
  * since S1 opened, 2 us before R of the threshold window
  let held_fc = 3.0 + (r0 + w * pitch + sample_time - (r0 - 2.0u)) * 1e-9 * 1e15
  let k = 1
  while k le w
    let held_fc = held_fc + charges[k]
    let k = k + 1
  end
  let packet = charges[w]
  let vint_j = vint_sample[j]
  let gain_mv_fc = gain * 1e3
  let integrator_mv_fc = slopes[j] * 1e3
  let gap_mv = gaps[j] * 1e3
  let error_j = errors[j]
  let right_j = right[j]
  echo "held_window $&w packet_fc $&packet held_fc $&held_fc vint_v $&vint_j integrator_mv_fc $&integrator_mv_fc gain_mv_fc $&gain_mv_fc gap_mv $&gap_mv error_fc $&error_j right $&right_j"
  let j = j + 1
end

* the error farthest from zero, with its sign
let worst = 0
let j = 1
while j lt count
  if abs(errors[j]) > abs(errors[worst])
    let worst = j
  end
  let j = j + 1
end
let error_fc = errors[worst]
let correct = mean(right) * count
echo "correct = $&correct"
echo "error_fc = $&error_fc"
.endc
.end
