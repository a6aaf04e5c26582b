* core block transient: decisions, flip point and supply current
.include ip/core.spice
.include ip/drivers.spice

* Sequencer timing, copied from bench/stimulus.spice (tests/test_core_decks.py holds the copy to it)
.param clock_period=100n setup_clocks=12 reset_clocks=18 sample_clocks=60 cal_step_clocks=30 windows=5
.param pitch={(reset_clocks + sample_clocks + 2)*clock_period} sample_time={sample_clocks*clock_period}
.param latch_time={sample_time + clock_period} hit_time={sample_time + 3.5*clock_period}
.param cal_time={cal_step_clocks*clock_period}

* R of the threshold window, then six data windows a pitch apart. search_only = 1 runs the
* flip-point search alone (make comparator-offset).
.param r0=1.1u tedge=1n v0=1.0 vreset={0.5*vdd} search_only=0
.param dv2=-2m dv3=0.5m dv4=-0.5m dv5=400m dv6=-0.5m
.csparam r0={r0}
.csparam pitch={pitch}
.csparam sample_time={sample_time}
.csparam latch_time={latch_time}
.csparam hit_time={hit_time}
.csparam cal_time={cal_time}
.csparam search_only={search_only}
.csparam supply={vdd}

* Supplies and bias
* The drivers have their own source so that i(vdd) is the core's alone.
vdd vdd 0 {vdd}
vdrivers vdd_drivers 0 {vdd}
vpre_src vpre_drive 0 {0.5*vdd}
rpre vpre_drive vpre 1k
iib 0 ib 5u

* Gain stage output
* Every window steps from the reset level to v0 at R + cal_time, as the calibration step or an
* event would, and returns when the next slot's reset starts. Data windows 2 to 6 add their own
* dv, and window 1 adds vprobe's level, which the flip-point search alters.
vbase amp_base 0 pulse({vreset} {v0} {r0+cal_time} {tedge} {tedge} {latch_time+0.1u-cal_time-tedge} {pitch})
vhist amp_hist amp_base pwl(0 0
+ {r0+2*pitch+cal_time} 0 {r0+2*pitch+cal_time+tedge} {dv2} {r0+2*pitch+latch_time+0.1u} {dv2} {r0+2*pitch+latch_time+0.1u+tedge} 0
+ {r0+3*pitch+cal_time} 0 {r0+3*pitch+cal_time+tedge} {dv3} {r0+3*pitch+latch_time+0.1u} {dv3} {r0+3*pitch+latch_time+0.1u+tedge} 0
+ {r0+4*pitch+cal_time} 0 {r0+4*pitch+cal_time+tedge} {dv4} {r0+4*pitch+latch_time+0.1u} {dv4} {r0+4*pitch+latch_time+0.1u+tedge} 0
+ {r0+5*pitch+cal_time} 0 {r0+5*pitch+cal_time+tedge} {dv5} {r0+5*pitch+latch_time+0.1u} {dv5} {r0+5*pitch+latch_time+0.1u+tedge} 0
+ {r0+6*pitch+cal_time} 0 {r0+6*pitch+cal_time+tedge} {dv6} {r0+6*pitch+latch_time+0.1u} {dv6} {r0+6*pitch+latch_time+0.1u+tedge} 0)
vprobe amp_drive amp_hist pwl(0 0
+ {r0+pitch+cal_time} 0 {r0+pitch+cal_time+tedge} 2m {r0+pitch+latch_time+0.1u} 2m {r0+pitch+latch_time+0.1u+tedge} 0)
ramp amp_drive vamp 1k

* Driver inputs as the logic bridge gives them, 1 ns edges, at the sequencer's times
* Precharge opens 200 ns before R and the sampling switches close 100 ns before R. pres closes
* again when the next slot starts, 100 ns after the latch.
vpre2 pre2_i 0 pwl(0 {vdd} {r0-0.2u} {vdd} {r0-0.2u+tedge} 0)
vsthr sthr_i 0 pwl(0 0 {r0-0.1u} 0 {r0-0.1u+tedge} {vdd} {r0+sample_time} {vdd} {r0+sample_time+tedge} 0)
vssig ssig_i 0 pulse(0 {vdd} {r0-0.1u} {tedge} {tedge} {sample_time+0.1u-tedge} {pitch})
vsdum sdum_i 0 pulse(0 {vdd} {r0+pitch-0.1u} {tedge} {tedge} {sample_time+0.1u-tedge} {pitch})
vlatch latch_i 0 pulse(0 {vdd} {r0+pitch+latch_time} {tedge} {tedge} {0.1u-tedge} {pitch})
vpres_first pres_first 0 pwl(0 {vdd} {r0-0.2u} {vdd} {r0-0.2u+tedge} 0)
vpres_data pres_i pres_first pulse(0 {vdd} {r0+latch_time+0.1u} {tedge} {tedge} {pitch-latch_time-0.3u-tedge} {pitch})

* Pairs of ip/drivers.spice with the sizes that the drivers subcircuit gives each phase
xpre2 pre2_i pre2 pre2_b vdd_drivers 0 drivers_pair wnx=0.7 wpx=1.4 wnb=0.7 wpb=1.4
xpres pres_i pres pres_b vdd_drivers 0 drivers_pair wnx=0.7 wpx=1.4 wnb=0.7 wpb=1.4
xsthr sthr_i sthr sthr_b vdd_drivers 0 drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
xssig ssig_i ssig ssig_b vdd_drivers 0 drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
xsdum sdum_i sdum sdum_b vdd_drivers 0 drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
xlatch latch_i latch latch_b vdd_drivers 0 drivers_pair wnx=0.9 wpx=1.8 wnb=0.9 wpb=1.8

* Time points around each strobe
* Each source has a corner at least every 20 ps from 0.2 ns before a latch input edge to 3.8 ns
* after it, so the regeneration never takes a longer step while the rest of the run may take
* max_step.
.param max_step=20n
.csparam max_step={max_step}
vguard1 guard1 0 pulse(0 1 {r0+1*pitch+latch_time-0.2n} 20p 20p 10p 50p 80)
vguard2 guard2 0 pulse(0 1 {r0+2*pitch+latch_time-0.2n} 20p 20p 10p 50p 80)
vguard3 guard3 0 pulse(0 1 {r0+3*pitch+latch_time-0.2n} 20p 20p 10p 50p 80)
vguard4 guard4 0 pulse(0 1 {r0+4*pitch+latch_time-0.2n} 20p 20p 10p 50p 80)
vguard5 guard5 0 pulse(0 1 {r0+5*pitch+latch_time-0.2n} 20p 20p 10p 50p 80)
vguard6 guard6 0 pulse(0 1 {r0+6*pitch+latch_time-0.2n} 20p 20p 10p 50p 80)

* Load of the sequencer input
cdec dec 0 5f

xcore vdd 0 vamp vpre ib sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec core

.option reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
* vprobe's corners in window 1; the search sets the level in $probe_level
let probe_rise = r0 + pitch + cal_time
let probe_fall = r0 + pitch + latch_time + 0.1u
set probe_rise = "$&probe_rise"
set probe_rise_end = "$&probe_rise"
let probe_edge = probe_rise + 1n
set probe_rise_end = "$&probe_edge"
set probe_fall = "$&probe_fall"
let probe_edge = probe_fall + 1n
set probe_fall_end = "$&probe_edge"

* Search state is kept in set variables, since let vectors belong to the plot of the last run.
save dec xcore.c2 xcore.cs vdd#branch
let half = 0.5*supply
set half = "$&half"
set missed = 0

if search_only = 0
  * Full sequence
  let stop = r0 + 6*pitch + hit_time + 0.05u
  tran 1n $&stop 0 $&max_step
  let held = v(xcore.cs) - v(xcore.c2)
  compose expected values 1 0 1 0 1 0
  let correct = 0
  let k = 1
  foreach name plus2mv minus2mv plus0p5mv minus0p5mv plus400mv after400mv
    let read_time = r0 + k*pitch + hit_time
    let latch_rise = r0 + k*pitch + latch_time
    let decision = -1
    let held_latch = -10
    meas tran decision find v(dec) at=$&read_time
    meas tran held_latch find held at=$&latch_rise
    if decision lt -0.5 or held_latch lt -5
      let count = $missed + 1
      set missed = "$&count"
    end
    let bit = decision gt $half
    let held_mv = held_latch*1e3
    echo "dec_$name = $&bit"
    echo "held_$name = $&held_mv"
    let correct = correct + (bit eq expected[k - 1])
    let k = k + 1
  end
  echo "decisions_correct = $&correct"

  * C2 droop between windows 4 and 6, which hold the same difference, scaled to 40 us
  let latch4 = r0 + 4*pitch + latch_time
  let latch6 = r0 + 6*pitch + latch_time
  let c2_w4 = -10
  let c2_w6 = -10
  meas tran c2_w4 find v(xcore.c2) at=$&latch4
  meas tran c2_w6 find v(xcore.c2) at=$&latch6
  if c2_w4 lt -5 or c2_w6 lt -5
    let count = $missed + 1
    set missed = "$&count"
  end
  let c2_droop_mv_40us = (c2_w6 - c2_w4)*1e3*40u/(2*pitch)
  echo "c2_droop_mv_40us = $&c2_droop_mv_40us"

  * Supply current: the preamplifier alone in window 2 before its step, and one whole window
  let quiet_start = r0 + 2*pitch + 0.2u
  let quiet_stop = r0 + 2*pitch + cal_time - 0.1u
  let window_start = r0 + 2*pitch - 0.1u
  let window_stop = r0 + 3*pitch - 0.1u
  let ipre = 1
  let iwin = 1
  meas tran ipre avg i(vdd) from=$&quiet_start to=$&quiet_stop
  meas tran iwin avg i(vdd) from=$&window_start to=$&window_stop
  if ipre gt 0.5 or iwin gt 0.5
    let count = $missed + 1
    set missed = "$&count"
  end
  let i_preamp_ua = -ipre*1e6
  echo "i_preamp_ua = $&i_preamp_ua"
  let i_core_ua = -iwin*1e6
  echo "i_core_ua = $&i_core_ua"
end

* Flip point in data window 1: vamp's level there less the threshold window's, bisected
* from plus and minus 16 mV to a bracket of 16 uV. Trials 1 and 2 are the ends. Cs - C2 as the
* latch rises is kept for each side of the bracket, which gives the flip point at the
* preamplifier's inputs as well.
let read_time = r0 + pitch + hit_time
let stop = read_time + 0.05u
let latch_rise = r0 + pitch + latch_time
set read_time = "$&read_time"
set latch_rise = "$&latch_rise"
set max_step = "$&max_step"
set stop = "$&stop"
set low = -16e-3
set high = 16e-3
set trial = 0
set probe_ends = 0
repeat 13
  let count = $trial + 1
  set trial = "$&count"
  if $trial = 1
    set probe_level = $low
  else
    if $trial = 2
      set probe_level = $high
    else
      let middle = ($low + $high)/2
      set probe_level = "$&middle"
    end
  end
  alter @vprobe[pwl] = [ 0 0 $probe_rise 0 $probe_rise_end $probe_level $probe_fall $probe_level $probe_fall_end 0 ]
  tran 1n $stop 0 $max_step
  let decision = -1
  let cs_latch = -10
  let c2_latch = -10
  meas tran decision find v(dec) at=$read_time
  meas tran cs_latch find v(xcore.cs) at=$latch_rise
  meas tran c2_latch find v(xcore.c2) at=$latch_rise
  if decision lt -0.5 or cs_latch lt -5 or c2_latch lt -5
    let count = $missed + 1
    set missed = "$&count"
  end
  let held = cs_latch - c2_latch
  let bit = decision gt $half
  if $trial = 1
    set bit_low = "$&bit"
    set held_low = "$&held"
    set held_end_low = "$&held"
  end
  if $trial = 2
    set held_high = "$&held"
    set held_end_high = "$&held"
    let ends = $bit_low + 10*bit
    set probe_ends = "$&ends"
    echo "probe_ends = $probe_ends"
    if $probe_ends ne 10
      break
    end
  end
  if $trial gt 2
    if bit = 1
      set high = $probe_level
      set held_high = "$&held"
    else
      set low = $probe_level
      set held_low = "$&held"
    end
  end
end
if $probe_ends = 10
  let offset_mv = ($low + $high)/2*1e3
  let offset_bracket_mv = ($high - $low)*1e3
  let offset_held_mv = ($held_low + $held_high)/2*1e3
  let hold_gain = ($held_end_high - $held_end_low)/32m
  * fC at the budget's charge gain, (C1/Cfb)/Cf = 12.3 mV/fC
  let offset_fc = offset_mv/12.31
  echo "offset_mv = $&offset_mv"
  echo "offset_bracket_mv = $&offset_bracket_mv"
  echo "offset_held_mv = $&offset_held_mv"
  echo "hold_gain = $&hold_gain"
  echo "offset_fc = $&offset_fc"
else
  echo "core_tran: flip point outside plus or minus 16 mV"
end
if $missed gt 0
  echo "core_tran: $missed measures failed"
  quit 1
end
.endc
.end
