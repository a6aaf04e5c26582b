* Donqs core decide: 1.5 mV either side of C2, with C2 at vdd/2 and at vdd/2 + 0.4 V
.include ip/core.spice
.include ip/drivers.spice

* Six slots: threshold, data, data, threshold, data, data. Each slot precharges, releases at R,
* samples ts later and strobes the latch 100 ns after the sample, as the sequencer does. The
* sample comes 1.2 us after R instead of 6.0 us, which the core's own settling allows.
.param r0=0.5u ts=1.2u slot=1.9u tr=1n dv=1.5m span=0.4
.csparam r0={r0}
.csparam ts={ts}
.csparam slot={slot}

* Supplies and bias
vdd vdd 0 {vdd}
vpre_src vpre_drive 0 {0.5*vdd}
rpre vpre_drive vpre 1k
iib 0 ib 5u

* Gain stage output: the reset level until R + 0.1 us, then the slot's level until the next slot.
* C2 gets vdd/2 and vdd/2 + span, Cs gets C2's level plus dv, then minus dv.
vreset amp_base 0 {0.5*vdd}
vspan amp_span amp_base pulse(0 {span} {r0+3*slot+0.1u} {tr} {tr} {ts+0.1u-tr} {slot})
vabove amp_above amp_span pulse(0 {dv} {r0+slot+0.1u} {tr} {tr} {ts+0.1u-tr} {3*slot})
vbelow amp_drive amp_above pulse(0 {-dv} {r0+2*slot+0.1u} {tr} {tr} {ts+0.1u-tr} {3*slot})
ramp amp_drive vamp 1k

* Driver inputs as the logic bridge gives them, 1 ns edges
* Precharge opens 200 ns before R, the sampling switches close 100 ns before R. sdum and the
* latch run in data slots only, each as two pulses in series, one for each data slot.
vpre2 pre2_i 0 pulse({vdd} 0 {r0-0.2u} {tr} {tr} {3*slot-0.3u-tr} {3*slot})
vpres pres_i 0 pulse({vdd} 0 {r0-0.2u} {tr} {tr} {slot-0.3u-tr} {slot})
vsthr sthr_i 0 pulse(0 {vdd} {r0-0.1u} {tr} {tr} {ts+0.1u-tr} {3*slot})
vssig ssig_i 0 pulse(0 {vdd} {r0-0.1u} {tr} {tr} {ts+0.1u-tr} {slot})
vsdum_first sdum_first 0 pulse(0 {vdd} {r0+slot-0.1u} {tr} {tr} {ts+0.1u-tr} {3*slot})
vsdum_second sdum_i sdum_first pulse(0 {vdd} {r0+2*slot-0.1u} {tr} {tr} {ts+0.1u-tr} {3*slot})
vlatch_first latch_first 0 pulse(0 {vdd} {r0+slot+ts+0.1u} {tr} {tr} {0.1u-tr} {3*slot})
vlatch_second latch_i latch_first pulse(0 {vdd} {r0+2*slot+ts+0.1u} {tr} {tr} {0.1u-tr} {3*slot})
* Pairs of ip/drivers.spice with the sizes that the drivers subcircuit gives each phase. The
* other phases' pairs would only load the ideal supply, so they are left out to halve the run.
xpre2 pre2_i pre2 pre2_b vdd 0 drivers_pair wnx=0.7 wpx=1.4 wnb=0.7 wpb=1.4
xpres pres_i pres pres_b vdd 0 drivers_pair wnx=0.7 wpx=1.4 wnb=0.7 wpb=1.4
xsthr sthr_i sthr sthr_b vdd 0 drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
xssig ssig_i ssig ssig_b vdd 0 drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
xsdum sdum_i sdum sdum_b vdd 0 drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
xlatch latch_i latch latch_b vdd 0 drivers_pair wnx=0.9 wpx=1.8 wnb=0.9 wpb=1.8

* Time points around each strobe
* Each source has a corner at least every 20 ps from 0.2 ns before a latch input edge to 3.8 ns
* after it, so the regeneration never takes a longer step while the rest of the run may take 20 ns.
vguard1 guard1 0 pulse(0 1 {r0+1*slot+ts+0.1u-0.2n} 20p 20p 10p 50p 80)
vguard2 guard2 0 pulse(0 1 {r0+2*slot+ts+0.1u-0.2n} 20p 20p 10p 50p 80)
vguard4 guard4 0 pulse(0 1 {r0+4*slot+ts+0.1u-0.2n} 20p 20p 10p 50p 80)
vguard5 guard5 0 pulse(0 1 {r0+5*slot+ts+0.1u-0.2n} 20p 20p 10p 50p 80)

* Sequencer input
cdec dec 0 5f

xcore vdd 0 vamp vpre ib sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec core

.option reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
save dec vdd
let stop = r0 + 5*slot + ts + 0.35u
tran 1n $&stop 0 20n

* dec is read 300 ns after each sample (R + 1.5 us), as the sequencer registers hit
* Each measure starts from a value no run can give, so one that failed is caught.
let half = 0.5 * v(vdd)[0]
compose read_slots values 1 2 4 5
compose expected values 1 0 1 0
let missed = 0
let correct = 0
let k = 0
foreach name mid_above mid_below high_above high_below
  let read_time = r0 + read_slots[k]*slot + ts + 0.3u
  let decision = -1
  meas tran decision find v(dec) at=$&read_time
  if decision lt -0.5
    let missed = missed + 1
  end
  echo "dec_$name = $&decision"
  let correct = correct + ((decision gt half) eq expected[k])
  let k = k + 1
end
if missed gt 0
  echo "core: $&missed decisions were not measured"
  quit 1
end
echo "correct = $&correct"
.endc
.end
