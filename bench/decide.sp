* Donqs decide: one master period, three judged windows after different histories
.include ip/channel.spice
.include bench/sensor.spice

* window starts: R0 = 3.25 us after t = 0, windows every 6.5 us
.param r0=3.25u pitch=6.5u cinj=50f
* cal_step is nominal here; the control section sets the step for 3.0 fC at the corner
.param cal_step=0.12 reset_release=200n supply_start=1 supply_ramp=1u

* vcall rises 0.1 V during judged window 2; Ccal is on vcalh then, so nothing is injected
.param vcall_move=0.1 vcall_move_time={r0 + 2*pitch + 2.0u}

.include bench/stimulus.spice

* events: +100 fC, 0, -100 fC, +4.5 fC, +40 fC, +1.5 fC in data windows 1 to 6
* Each source adds one step to vq, so the steps stack in series.
Vevent1 vq q1 pwl(0 0 {r0 + 1*pitch + 1.0u} 0 {r0 + 1*pitch + 1.0u + 1n} {100f/cinj})
Vevent3 q1 q3 pwl(0 0 {r0 + 3*pitch + 2.0u} 0 {r0 + 3*pitch + 2.0u + 1n} {-100f/cinj})
Vevent4 q3 q4 pwl(0 0 {r0 + 4*pitch + 2.5u} 0 {r0 + 4*pitch + 2.5u + 1n} {4.5f/cinj})
Vevent5 q4 q5 pwl(0 0 {r0 + 5*pitch + 0.5u} 0 {r0 + 5*pitch + 0.5u + 1n} {40f/cinj})
Vevent6 q5 0 pwl(0 0 {r0 + 6*pitch + 1.5u} 0 {r0 + 6*pitch + 1.5u + 1n} {1.5f/cinj})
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

save v(vdd) v(hit) v(valid) i(Vdd) v(in) v(xdut.vamp) v(xdut.vint)
tran 2n 47.3u 0 20n

* hit is registered at R + 4.8 us, valid high for the next 100 ns
let vsupply = v(vdd)[0]
let vhalf = 0.5 * vsupply
let t2 = 3.25u + 2 * 6.5u + 4.85u
let t4 = 3.25u + 4 * 6.5u + 4.85u
let t6 = 3.25u + 6 * 6.5u + 4.85u
meas tran hit2 find v(hit) at=$&t2
meas tran hit4 find v(hit) at=$&t4
meas tran hit6 find v(hit) at=$&t6
meas tran valid2 find v(valid) at=$&t2
meas tran valid4 find v(valid) at=$&t4
meas tran valid6 find v(valid) at=$&t6
let correct = (hit2 lt vhalf and valid2 gt vhalf) + (hit4 gt vhalf and valid4 gt vhalf) + (hit6 lt vhalf and valid6 gt vhalf)

* analog supply over data windows 1 to 6, plus the budgeted 20 uW of the sequencer
meas tran idd avg i(Vdd) from=7.95u to=46.95u
let power_analog_uw = -idd * vsupply * 1e6
let power_uw = power_analog_uw + 20
echo "hit2 = $&hit2"
echo "hit4 = $&hit4"
echo "hit6 = $&hit6"
echo "correct = $&correct"
echo "power_analog_uw = $&power_analog_uw"
echo "power_uw = $&power_uw"
.endc
.end
