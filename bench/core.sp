* Donqs core decide: 1.5 mV either side of C2, with C2 at vdd/2 and at vdd/2 + 0.4 V
.include ip/core.spice

* Six slots: threshold, data, data, threshold, data, data. Each slot precharges, releases at R,
* samples ts later and strobes the latch 100 ns after the sample, as the sequencer does. The
* sample comes 1.2 us after R instead of 4.5 us, which the core's own settling allows.
.param r0=0.5u ts=1.2u slot=1.9u tr=2n dv=1.5m span=0.4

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

* Phases: precharge opens 200 ns before R, the sampling switches close 100 ns before R
vpre2 pre2_drive 0 pulse({vdd} 0 {r0-0.2u} {tr} {tr} {3*slot-0.3u-tr} {3*slot})
vpres pres_drive 0 pulse({vdd} 0 {r0-0.2u} {tr} {tr} {slot-0.3u-tr} {slot})
vsthr sthr_drive 0 pulse(0 {vdd} {r0-0.1u} {tr} {tr} {ts+0.1u-tr} {3*slot})
vssig ssig_drive 0 pulse(0 {vdd} {r0-0.1u} {tr} {tr} {ts+0.1u-tr} {slot})
vstrobe strobe 0 pulse(0 {vdd} {r0+ts+0.1u} {tr} {tr} {0.1u-tr} {slot})
vstrobe_thr strobe_thr 0 pulse(0 {vdd} {r0+ts+0.1u} {tr} {tr} {0.1u-tr} {3*slot})

* sdum and latch only in data slots
bsdum sdum_drive 0 v = v(ssig_drive) - v(sthr_drive)
blatch latch_drive 0 v = v(strobe) - v(strobe_thr)

* Complements
bpre2_b pre2_b_drive 0 v = {vdd} - v(pre2_drive)
bpres_b pres_b_drive 0 v = {vdd} - v(pres_drive)
bsthr_b sthr_b_drive 0 v = {vdd} - v(sthr_drive)
bssig_b ssig_b_drive 0 v = {vdd} - v(ssig_drive)
bsdum_b sdum_b_drive 0 v = {vdd} - v(sdum_drive)
blatch_b latch_b_drive 0 v = {vdd} - v(latch_drive)

* Driver output resistance
rpre2 pre2_drive pre2 200
rpre2_b pre2_b_drive pre2_b 200
rpres pres_drive pres 200
rpres_b pres_b_drive pres_b 200
rsthr sthr_drive sthr 200
rsthr_b sthr_b_drive sthr_b 200
rssig ssig_drive ssig 200
rssig_b ssig_b_drive ssig_b 200
rsdum sdum_drive sdum 200
rsdum_b sdum_b_drive sdum_b 200
rlatch latch_drive latch 200
rlatch_b latch_b_drive latch_b 200

* Sequencer input
cdec dec 0 5f

xcore vdd 0 vamp vpre ib sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec core

.option reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
save dec vdd
tran 1n 11.55u

* dec is read 300 ns after each sample (R + 1.5 us), as the sequencer registers hit
let half = 0.5 * v(vdd)[0]
meas tran dec_mid_above find v(dec) at=3.9u
meas tran dec_mid_below find v(dec) at=5.8u
meas tran dec_high_above find v(dec) at=9.6u
meas tran dec_high_below find v(dec) at=11.5u
let correct = (dec_mid_above gt half) + (dec_mid_below lt half) + (dec_high_above gt half) + (dec_high_below lt half)
echo "correct = $&correct"
.endc
.end
