* Donqs supply: a 10 mV pulse and a lasting 10 mV step of vdd against undisturbed windows
.include ip/channel.spice
.include bench/sensor.spice

.param cinj=50f
* cal_step is nominal here; the control section sets the step for 3.0 fC at the corner
.param cal_step=0.12 reset_release=200n supply_start=1 supply_ramp=1u
.param vcall_move=0 vcall_move_time=1

* pulse from R + pulse_start to pulse_lead before the sample, step at R + step_time
.param pulse_amplitude=10m pulse_start=1.5u pulse_lead=0.2u
.param step_amplitude=10m step_time=1.5u supply_edge=10n

.include bench/stimulus.spice

* every time below comes from the sequencer timing in bench/stimulus.spice
.param period={master_period}
.csparam period={period}
.csparam vdd_level={vdd}
.csparam pulse_amplitude={pulse_amplitude}
.csparam pulse_start={pulse_start}
.csparam pulse_lead={pulse_lead}
.csparam step_amplitude={step_amplitude}
.csparam step_time={step_time}
.csparam supply_edge={supply_edge}

* The first master period has the pulse in window 3, the second the step in window 5, and the
* third gives the threshold window after the step. Each judged window is taken against window 1
* of its own period (or the period before, for a threshold window), which has the same event
* time. Window position alone moves a 3.0 fC threshold by about 0.003 fC.
* Every window carries 3.0 fC at R + 1.0 us, except window 2 with 4.0 fC for the charge gain.
Vevent11 vq q11 pwl(0 0 {r0 + 1*pitch + 1.0u} 0 {r0 + 1*pitch + 1.0u + 1n} {3f/cinj})
Vevent12 q11 q12 pwl(0 0 {r0 + 2*pitch + 1.0u} 0 {r0 + 2*pitch + 1.0u + 1n} {4f/cinj})
Vevent13 q12 q13 pwl(0 0 {r0 + 3*pitch + 1.0u} 0 {r0 + 3*pitch + 1.0u + 1n} {3f/cinj})
Vevent14 q13 q14 pwl(0 0 {r0 + 4*pitch + 1.0u} 0 {r0 + 4*pitch + 1.0u + 1n} {3f/cinj})
Vevent15 q14 q15 pwl(0 0 {r0 + 5*pitch + 1.0u} 0 {r0 + 5*pitch + 1.0u + 1n} {3f/cinj})
Vevent21 q15 q21 pwl(0 0 {period + r0 + 1*pitch + 1.0u} 0 {period + r0 + 1*pitch + 1.0u + 1n} {3f/cinj})
Vevent22 q21 q22 pwl(0 0 {period + r0 + 2*pitch + 1.0u} 0 {period + r0 + 2*pitch + 1.0u + 1n} {4f/cinj})
Vevent23 q22 q23 pwl(0 0 {period + r0 + 3*pitch + 1.0u} 0 {period + r0 + 3*pitch + 1.0u + 1n} {3f/cinj})
Vevent24 q23 q24 pwl(0 0 {period + r0 + 4*pitch + 1.0u} 0 {period + r0 + 4*pitch + 1.0u + 1n} {3f/cinj})
Vevent25 q24 q25 pwl(0 0 {period + r0 + 5*pitch + 1.0u} 0 {period + r0 + 5*pitch + 1.0u + 1n} {3f/cinj})
Vevent31 q25 0 pwl(0 0 {2*period + r0 + 1*pitch + 1.0u} 0 {2*period + r0 + 1*pitch + 1.0u + 1n} {3f/cinj})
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

* supply with the pulse in the first master period and the step in the second
let pulse_on = r0 + 3*pitch + pulse_start
let pulse_on_top = pulse_on + supply_edge
let pulse_off = r0 + 3*pitch + sample_time - pulse_lead - supply_edge
let pulse_off_bottom = pulse_off + supply_edge
let step_on = period + r0 + 5*pitch + step_time
let step_on_top = step_on + supply_edge
let pulse_level = vdd_level + pulse_amplitude
let step_level = vdd_level + step_amplitude
alter @Vdd[pwl] = [ 0 $&vdd_level $&pulse_on $&vdd_level $&pulse_on_top $&pulse_level $&pulse_off $&pulse_level $&pulse_off_bottom $&vdd_level $&step_on $&vdd_level $&step_on_top $&step_level ]

save v(xdut.xcore.c2) v(xdut.xcore.cs)
let stop = 2*period + r0 + pitch + sample_time + 0.3u
tran 2n $&stop 0 20n

* V(Cs) - V(C2) at the latch; window 23 is data window 3 of the second master period
foreach window 11 12 13 14 15 21 22 23 24 25 31
  let periods_before = floor($window / 10) - 1
  let data_window = $window - 10 * floor($window / 10)
  let at_latch = r0 + periods_before * period + data_window * pitch + sample_time + 0.1u
  meas tran c2_$window find v(xdut.xcore.c2) at=$&at_latch
  meas tran cs_$window find v(xdut.xcore.cs) at=$&at_latch
end

* threshold shift of each judged window against window 1 of its period
* The pulse is judged in windows 3 to 5 and, through window 1 of the second period, in the
* next threshold window. The step is judged in window 5 and, through window 1 of the third
* period, in the next threshold window.
let gain_mv_fc = ((cs_12 - c2_12) - (cs_11 - c2_11)) * 1e3
let volts_per_fc = gain_mv_fc * 1e-3
let pulse_window_fc = -((cs_13 - c2_13) - (cs_11 - c2_11)) / volts_per_fc
let pulse_after_fc = -((cs_14 - c2_14) - (cs_11 - c2_11)) / volts_per_fc
let pulse_later_fc = -((cs_15 - c2_15) - (cs_11 - c2_11)) / volts_per_fc
let pulse_next_period_fc = -((cs_21 - c2_21) - (cs_11 - c2_11)) / volts_per_fc
let step_window_fc = -((cs_25 - c2_25) - (cs_21 - c2_21)) / volts_per_fc
let step_next_period_fc = -((cs_31 - c2_31) - (cs_21 - c2_21)) / volts_per_fc
let undisturbed_fc = -((cs_24 - c2_24) - (cs_21 - c2_21)) / volts_per_fc
let pulse_fc = max(max(abs(pulse_window_fc), abs(pulse_after_fc)), max(abs(pulse_later_fc), abs(pulse_next_period_fc)))
let step_fc = max(abs(step_window_fc), abs(step_next_period_fc))
echo "gain_mv_fc = $&gain_mv_fc"
echo "undisturbed_fc = $&undisturbed_fc"
echo "pulse_window_fc = $&pulse_window_fc"
echo "pulse_after_fc = $&pulse_after_fc"
echo "pulse_later_fc = $&pulse_later_fc"
echo "pulse_next_period_fc = $&pulse_next_period_fc"
echo "step_window_fc = $&step_window_fc"
echo "step_next_period_fc = $&step_next_period_fc"
echo "pulse_fc = $&pulse_fc"
echo "step_fc = $&step_fc"
.endc
.end
