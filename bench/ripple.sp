* Donqs ripple: a sine on vdd through one master period, or a vcalh step in data window 3
.include ip/channel.spice
.include bench/sensor.spice

.param cinj=50f
* cal_step is nominal here; the control section sets the step for 3.0 fC at the corner
.param cal_step=0.12 reset_release=200n supply_start=1 supply_ramp=1u
.param vcall_move=0 vcall_move_time=1
* ripple_frequency=0 leaves vdd flat
.param ripple_amplitude=10m ripple_frequency=0 vcalh_step=0

.include bench/stimulus.spice

.csparam vdd_level={vdd}
.csparam vcalh_start={vcalh_level}
.csparam ripple_amplitude={ripple_amplitude}
.csparam ripple_frequency={ripple_frequency}
.csparam vcalh_step={vcalh_step}

* 3.0 fC at R + 1.0 us in windows 1 and 3 to 5, 4.0 fC in window 2
Vevent1 vq q1 pwl(0 0 {r0 + 1*pitch + 1.0u} 0 {r0 + 1*pitch + 1.0u + 1n} {3f/cinj})
Vevent2 q1 q2 pwl(0 0 {r0 + 2*pitch + 1.0u} 0 {r0 + 2*pitch + 1.0u + 1n} {4f/cinj})
Vevent3 q2 q3 pwl(0 0 {r0 + 3*pitch + 1.0u} 0 {r0 + 3*pitch + 1.0u + 1n} {3f/cinj})
Vevent4 q3 q4 pwl(0 0 {r0 + 4*pitch + 1.0u} 0 {r0 + 4*pitch + 1.0u + 1n} {3f/cinj})
Vevent5 q4 0 pwl(0 0 {r0 + 5*pitch + 1.0u} 0 {r0 + 5*pitch + 1.0u + 1n} {3f/cinj})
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

* vdd as a sampled sine, 20 points a cycle
let stop = r0 + 5*pitch + sample_time + 0.3u
if ripple_frequency > 0
  let count = floor(stop * ripple_frequency * 20) + 2
  let times = vector(count) / (20 * ripple_frequency)
  let levels = vdd_level + ripple_amplitude * sin(2 * pi * ripple_frequency * times)
  let supply = vector(2 * count)
  let k = 0
  while k < count
    let supply[2 * k] = times[k]
    let supply[2 * k + 1] = levels[k]
    let k = k + 1
  end
  alter @Vdd[pwl] = supply
end

* vcalh steps at R + 2.0 us of window 3, with the 1 ns edge of the bench's events
let vcalh_on = r0 + 3*pitch + 2.0u
let vcalh_top = vcalh_on + 1n
let vcalh_end = vcalh_start + vcalh_step
alter @Vcalh[pwl] = [ 0 $&vcalh_start $&vcalh_on $&vcalh_start $&vcalh_top $&vcalh_end ]

save v(xdut.xcore.c2) v(xdut.xcore.cs) v(xdut.vmid_held) v(xdut.xintegrator.vhold)
tran 2n $&stop 0 20n

* V(Cs) - V(C2) at the latch, mV
let latch = r0 + vector(6) * pitch + latch_time
foreach window 1 2 3 4 5
  let at_latch = latch[$window]
  meas tran c2_$window find v(xdut.xcore.c2) at=$&at_latch
  meas tran cs_$window find v(xdut.xcore.cs) at=$&at_latch
end
let difference_1_mv = (cs_1 - c2_1) * 1e3
let difference_2_mv = (cs_2 - c2_2) * 1e3
let difference_3_mv = (cs_3 - c2_3) * 1e3
let difference_4_mv = (cs_4 - c2_4) * 1e3
let difference_5_mv = (cs_5 - c2_5) * 1e3
echo "difference_1_mv = $&difference_1_mv"
echo "difference_2_mv = $&difference_2_mv"
echo "difference_3_mv = $&difference_3_mv"
echo "difference_4_mv = $&difference_4_mv"
echo "difference_5_mv = $&difference_5_mv"

* held nodes from the threshold window's sample to window 5's, uV
let threshold_sample = r0 + sample_time
let last_sample = r0 + 5*pitch + sample_time
meas tran held_first find v(xdut.vmid_held) at=$&threshold_sample
meas tran held_last find v(xdut.vmid_held) at=$&last_sample
meas tran hold_first find v(xdut.xintegrator.vhold) at=$&threshold_sample
meas tran hold_last find v(xdut.xintegrator.vhold) at=$&last_sample
let vmid_held_droop_uv = (held_last - held_first) * 1e6
let vhold_droop_uv = (hold_last - hold_first) * 1e6
echo "vmid_held_droop_uv = $&vmid_held_droop_uv"
echo "vhold_droop_uv = $&vhold_droop_uv"
.endc
.end
