* Donqs registers: a setting written through the channel's pins acts at the next master period
.include ip/channel.spice
.include bench/sensor.spice

.param cinj=50f
.param cal_step=0.8 reset_release=200n supply_start=1 supply_ramp=1u
.param vcall_move=0 vcall_move_time=100u

.include bench/stimulus.spice

* The fastest clock of the range for the whole run. The last .param wins, so the bench
* drive's timing follows it, and the control section measures the clock to make sure.
.param clock_period=99n

* The setting written in the first master period, at the edge of the register rule
* (sample - cal_step = SETTLE), and its timing in the second period
.param written_windows=3 written_sample_clocks=90 written_cal_step_clocks=65
.param written_pitch={(reset_clocks + written_sample_clocks + 2)*clock_period}
.param written_sample_time={written_sample_clocks*clock_period}
.param written_latch_time={written_sample_time + clock_period}
.param written_hit_time={written_sample_time + 3.5*clock_period}
.param written_cal_time={written_cal_step_clocks*clock_period}
.param r1={r0 + master_period}

* The port is driven 15 ns after rising clock edges, inside the 19.8 ns the flow allows, from
* 11 clocks after R of data window 3. Edges on the clock's falling edge made the co-simulation
* report time reversals at ss_cold.
.param port_start={r0 + 3*pitch + 11*clock_period + 15n}

.csparam clock_period={clock_period}
.csparam supply={vdd}
.csparam cal_step_v={cal_step}
.csparam setup_clocks={setup_clocks}
.csparam reset_clocks={reset_clocks}
.csparam cal_time={cal_time}
.csparam r1={r1}
.csparam written_windows={written_windows}
.csparam written_sample_clocks={written_sample_clocks}
.csparam written_cal_step_clocks={written_cal_step_clocks}
.csparam written_pitch={written_pitch}
.csparam written_sample_time={written_sample_time}
.csparam written_latch_time={written_latch_time}
.csparam written_hit_time={written_hit_time}
.csparam written_cal_time={written_cal_time}
.csparam port_start={port_start}

* Events in the second period's data windows, filled in by the control section: threshold
* + 0.4 fC and - 0.4 fC 20 ns after R (the leakage deck's earliest event), and + 0.4 fC at
* R + cal_step, the end of the event span
Vevent1 vq q1 pwl(0 0 1 0)
Vevent2 q1 q2 pwl(0 0 1 0)
Vevent3 q2 0 pwl(0 0 1 0)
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
* threshold at the corner from the lone Ccal
let ccal = @c.xccal_lone.xdevice.c1[capacitance]
let ccal_ff = ccal * 1e15
let threshold_fc = ccal_ff * cal_step_v
alter @c.xsensor.cinjection[capacitance] = $&ccal
echo "ccal_ff = $&ccal_ff"
echo "threshold_fc = $&threshold_fc"

* second period's events
let margin_v = 0.4e-15 / ccal
let event_time = r1 + written_pitch + 20n
let event_step = cal_step_v + margin_v
let event_end = event_time + 1n
alter @Vevent1[pwl] = [ 0 0 $&event_time 0 $&event_end $&event_step ]
let event_time = r1 + 2 * written_pitch + 20n
let event_step = cal_step_v - margin_v
let event_end = event_time + 1n
alter @Vevent2[pwl] = [ 0 0 $&event_time 0 $&event_end $&event_step ]
let event_time = r1 + 3 * written_pitch + written_cal_time
let event_step = cal_step_v + margin_v
let event_end = event_time + 1n
alter @Vevent3[pwl] = [ 0 0 $&event_time 0 $&event_end $&event_step ]

* port operations, two clocks each: write_enable for the first clock, address and data for both
* A refused write of 6 windows, the three writes in the order the rule accepts, then four reads.
compose op_enable values 1 1 1 1 0 0 0 0 0
compose op_address values 0 0 1 2 0 1 2 3 0
compose op_data values 6 3 90 65 0 0 0 0 0
let operations = length(op_enable)

* write_enable: high for one rising clock edge of each write
let points = vector(2 + 8 * operations)
let points[0] = 0
let points[1] = 0
let index = 2
let k = 0
while k < operations
  let t = port_start + 2 * k * clock_period
  let level = op_enable[k] * supply
  let points[index] = t
  let points[index + 1] = 0
  let points[index + 2] = t + 1n
  let points[index + 3] = level
  let points[index + 4] = t + clock_period
  let points[index + 5] = level
  let points[index + 6] = t + clock_period + 1n
  let points[index + 7] = 0
  let index = index + 8
  let k = k + 1
end
alter @Vwrite_enable[pwl] = points

* address and data bits, held for the whole operation
let bit = 0
while bit < 11
  if bit < 8
    let word = op_data
    let weight = 2^bit
  else
    let word = op_address
    let weight = 2^(bit - 8)
  end
  let points = vector(2 + 4 * operations)
  let points[0] = 0
  let points[1] = 0
  let index = 2
  let previous = 0
  let k = 0
  while k < operations
    let t = port_start + 2 * k * clock_period
    let level = (floor(word[k] / weight) % 2) * supply
    let points[index] = t
    let points[index + 1] = previous
    let points[index + 2] = t + 1n
    let points[index + 3] = level
    let previous = level
    let index = index + 4
    let k = k + 1
  end
  if bit = 0
    alter @Vwrite_data0[pwl] = points
  end
  if bit = 1
    alter @Vwrite_data1[pwl] = points
  end
  if bit = 2
    alter @Vwrite_data2[pwl] = points
  end
  if bit = 3
    alter @Vwrite_data3[pwl] = points
  end
  if bit = 4
    alter @Vwrite_data4[pwl] = points
  end
  if bit = 5
    alter @Vwrite_data5[pwl] = points
  end
  if bit = 6
    alter @Vwrite_data6[pwl] = points
  end
  if bit = 7
    alter @Vwrite_data7[pwl] = points
  end
  if bit = 8
    alter @Vaddress0[pwl] = points
  end
  if bit = 9
    alter @Vaddress1[pwl] = points
  end
  if bit = 10
    alter @Vaddress2[pwl] = points
  end
  let bit = bit + 1
end

* breakpoints every strobe_step from strobe_start to strobe_end after each judged latch's clock edge
if strobe_steps > 0
  compose offsets start=$&strobe_start stop=$&strobe_end step=$&strobe_step
  compose judged values 1 2 3
  let count = length(offsets)
  let points = vector(2 + 2 * count * length(judged))
  let points[0] = 0
  let points[1] = 0
  let index = 2
  let w = 0
  while w < length(judged)
    let edge = r1 + judged[w] * written_pitch + written_latch_time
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

save v(vdd) v(clk) v(hit) v(valid) v(refused) v(xdut.xcore.c2) v(xdut.xcore.cs)
save v(xdut.ssig) v(xdut.gsr) v(xdut.calh) v(xdut.mr)
save v(read_data7) v(read_data6) v(read_data5) v(read_data4)
save v(read_data3) v(read_data2) v(read_data1) v(read_data0)
let stop = r1 + written_windows * written_pitch + written_hit_time + 0.1u
tran 2n $&stop 0 20n

* every judged latch edge must have run on the breakpoints
if strobe_steps > 0
  let strobe_points = length(time)
  let w = 0
  while w < length(judged)
    let window_start = r1 + judged[w] * written_pitch + written_latch_time + strobe_start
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

* Each measure starts from a value no run can give, so one that failed is caught.
let vhalf = 0.5 * v(vdd)[0]
let missed = 0

* clock period over 800 cycles
let clock_first = -1
let clock_last = -1
meas tran clock_first when v(clk)=$&vhalf rise=10
meas tran clock_last when v(clk)=$&vhalf rise=810
if clock_first < 0 or clock_last < 0
  let missed = missed + 1
end
let clock_measured = (clock_last - clock_first) / 800
let clock_period_ns = clock_measured * 1e9
echo "clock_period_ns = $&clock_period_ns"

* Sampling edges: ssig falls at R + sample and gsr at R in every slot. The first period keeps
* the reset values after the writes, and the second runs exactly the written windows.
let slots = 6 + written_windows + 1
let expected_release = vector(slots)
let expected_sample = vector(slots)
let s = 0
while s < 6
  let expected_release[s] = r0 + s * pitch
  let expected_sample[s] = r0 + s * pitch + sample_time
  let s = s + 1
end
while s < slots
  let expected_release[s] = r1 + (s - 6) * written_pitch
  let expected_sample[s] = r1 + (s - 6) * written_pitch + written_sample_time
  let s = s + 1
end
let edge_error = 0
let s = 0
while s < slots
  let n = s + 1
  let release = -1
  let sample = -1
  meas tran release when v(xdut.gsr)=$&vhalf fall=$&n
  meas tran sample when v(xdut.ssig)=$&vhalf fall=$&n
  if release < 0 or sample < 0
    let missed = missed + 1
  end
  let edge_error = max(edge_error, abs(release - expected_release[s]))
  let edge_error = max(edge_error, abs(sample - expected_sample[s]))
  let s = s + 1
end

* calibration step of each threshold window, and the master reset after the written windows
* mr starts low at the operating point and rises at reset, so the second period starts at
* its second rising edge and the third at its third
let cal_first = -1
let cal_second = -1
let reset_second = -1
let reset_third = -1
meas tran cal_first when v(xdut.calh)=$&vhalf rise=1
meas tran cal_second when v(xdut.calh)=$&vhalf rise=2
meas tran reset_second when v(xdut.mr)=$&vhalf rise=2
meas tran reset_third when v(xdut.mr)=$&vhalf rise=3
if cal_first < 0 or cal_second < 0 or reset_second < 0 or reset_third < 0
  let missed = missed + 1
end
let setup_time = (setup_clocks + reset_clocks) * clock_period
let expected_third = r1 + written_windows * written_pitch + (written_sample_clocks + 2) * clock_period
let edge_error = max(edge_error, abs(cal_first - (r0 + cal_time)))
let edge_error = max(edge_error, abs(cal_second - (r1 + written_cal_time)))
let edge_error = max(edge_error, abs(reset_second - (r1 - setup_time)))
let edge_error = max(edge_error, abs(reset_third - expected_third))
let edge_error_ns = edge_error * 1e9
echo "edge_error_ns = $&edge_error_ns"

* a quarter clock tells a right edge from one a clock off, and the clock must be the deck's
let timing_correct = (edge_error lt 0.25 * clock_period) and (abs(clock_measured - clock_period) lt 10p)

* read_data and refused one clock after each operation; 256 and 2 mark no check, since
* compose takes a value after a minus sign as a difference
compose read_expected values 5 3 256 256 3 90 65 18 256
compose refused_expected values 1 0 2 0 2 2 2 2 2
let readback_correct = 0
let refused_correct = 0
let k = 0
while k < operations
  let t = port_start + (2 * k + 1) * clock_period
  if read_expected[k] lt 256
    let value = 0
    let bit = 0
    while bit < 8
      let level = -1
      if bit = 0
        meas tran level find v(read_data0) at=$&t
      end
      if bit = 1
        meas tran level find v(read_data1) at=$&t
      end
      if bit = 2
        meas tran level find v(read_data2) at=$&t
      end
      if bit = 3
        meas tran level find v(read_data3) at=$&t
      end
      if bit = 4
        meas tran level find v(read_data4) at=$&t
      end
      if bit = 5
        meas tran level find v(read_data5) at=$&t
      end
      if bit = 6
        meas tran level find v(read_data6) at=$&t
      end
      if bit = 7
        meas tran level find v(read_data7) at=$&t
      end
      if level < -0.5
        let missed = missed + 1
      end
      let value = value + (level gt vhalf) * 2^bit
      let bit = bit + 1
    end
    let readback_correct = readback_correct + (value eq read_expected[k])
  end
  if refused_expected[k] lt 2
    let level = -1
    meas tran level find v(refused) at=$&t
    if level < -0.5
      let missed = missed + 1
    end
    let refused_correct = refused_correct + ((level gt vhalf) eq refused_expected[k])
  end
  let k = k + 1
end
echo "readback_correct = $&readback_correct"
echo "refused_correct = $&refused_correct"

* decisions and V(Cs) - V(C2) at the latch in the second period's data windows
compose hit_expected values 1 0 1
let difference = vector(written_windows)
let decisions_correct = 0
let w = 0
while w < written_windows
  let r = r1 + (w + 1) * written_pitch
  let t_latch = r + written_latch_time
  let t_hit = r + written_hit_time
  let c2k = 1e3
  let csk = 1e3
  let hitk = -1
  let validk = -1
  meas tran c2k find v(xdut.xcore.c2) at=$&t_latch
  meas tran csk find v(xdut.xcore.cs) at=$&t_latch
  meas tran hitk find v(hit) at=$&t_hit
  meas tran validk find v(valid) at=$&t_hit
  if c2k > 100 or csk > 100 or hitk < -0.5 or validk < -0.5
    let missed = missed + 1
  end
  let difference[w] = (csk - c2k) * 1e3
  let decisions_correct = decisions_correct + ((hitk gt vhalf) eq hit_expected[w] and validk gt vhalf)
  let w = w + 1
end
if missed > 0
  echo "registers: $&missed measures did not run"
  quit 1
end

* charge gain from windows 1 and 2 (0.8 fC apart, events 20 ns after R), and the event-time
* shift from windows 1 and 3 (the same charge at R and at R + cal_step)
let gain_mv_fc = (difference[0] - difference[1]) / 0.8
let settle_signed_fc = (difference[0] - difference[2]) / gain_mv_fc
let settle_fc = abs(settle_signed_fc)
let difference_1_mv = difference[0]
let difference_2_mv = difference[1]
let difference_3_mv = difference[2]
echo "difference_1_mv = $&difference_1_mv"
echo "difference_2_mv = $&difference_2_mv"
echo "difference_3_mv = $&difference_3_mv"
echo "gain_mv_fc = $&gain_mv_fc"
echo "settle_signed_fc = $&settle_signed_fc"
echo "settle_fc = $&settle_fc"
echo "timing_correct = $&timing_correct"
echo "decisions_correct = $&decisions_correct"
let correct = readback_correct + refused_correct + timing_correct + decisions_correct
echo "correct = $&correct"
.endc
.end
