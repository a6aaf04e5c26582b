* Core for the model: C2 sampled in a threshold window, then the data windows on Cs
* bench/model.py includes this after the sign-off header and netlist, with pitch, sample_time and
* latch_time from the sequencer. R comes at 1.1 us and every pitch after, the sampling switches
* close from R - 0.1 us to R + sample_time, precharge lasts until R - 0.2 us and the latch is one
* clock at R + latch_time in data windows. vamp steps from the reset level to the sampled level
* at R + 1.0 us, as an event would.
.param r0=1.1u tr=1n level=0.05 probe=0

* supplies and bias
Vdd vdd 0 {vdd}
Vpre_source vpre_drive 0 {0.5*vdd}
Rpre vpre_drive vpre 1k
Iib 0 ib 5u

* gain stage output through 1 kohm: the reset level, and level above it from R + 1.0 us to the
* end of each sample; data window 1 adds probe, which bench/model.py sets for each run
Vreset amp_base 0 {0.5*vdd}
Vlevel amp_level amp_base pulse(0 {level} {r0+1.0u} {tr} {tr} {sample_time-1.0u-tr} {pitch})
Vprobe amp_drive amp_level pwl(0 0 {r0+pitch+1.0u} 0 {r0+pitch+1.0u+tr} {probe} {r0+pitch+sample_time} {probe}
+ {r0+pitch+sample_time+tr} 0)
Ramp amp_drive vamp 1k

* phases, each through 200 ohm with its complement
Vpre2 pre2_drive 0 pwl(0 {vdd} {r0-0.2u} {vdd} {r0-0.2u+tr} 0)
Vsthr sthr_drive 0 pwl(0 0 {r0-0.1u} 0 {r0-0.1u+tr} {vdd} {r0+sample_time} {vdd} {r0+sample_time+tr} 0)
Vssig ssig_drive 0 pulse(0 {vdd} {r0-0.1u} {tr} {tr} {sample_time+0.1u-tr} {pitch})
Vsdum sdum_drive 0 pulse(0 {vdd} {r0+pitch-0.1u} {tr} {tr} {sample_time+0.1u-tr} {pitch})
Vlatch latch_drive 0 pulse(0 {vdd} {r0+pitch+latch_time} {tr} {tr} {0.1u-tr} {pitch})
* Cs and Cd precharge from the start of the next slot to R - 0.2 us
Vpres_first pres_first 0 pwl(0 {vdd} {r0-0.2u} {vdd} {r0-0.2u+tr} 0)
Vpres_data pres_drive pres_first pulse(0 {vdd} {r0+latch_time+0.1u} {tr} {tr} {pitch-latch_time-0.3u-tr} {pitch})

Bpre2_b pre2_b_drive 0 v = {vdd} - v(pre2_drive)
Bsthr_b sthr_b_drive 0 v = {vdd} - v(sthr_drive)
Bssig_b ssig_b_drive 0 v = {vdd} - v(ssig_drive)
Bsdum_b sdum_b_drive 0 v = {vdd} - v(sdum_drive)
Bpres_b pres_b_drive 0 v = {vdd} - v(pres_drive)
Blatch_b latch_b_drive 0 v = {vdd} - v(latch_drive)

Rpre2 pre2_drive pre2 200
Rpre2_b pre2_b_drive pre2_b 200
Rsthr sthr_drive sthr 200
Rsthr_b sthr_b_drive sthr_b 200
Rssig ssig_drive ssig 200
Rssig_b ssig_b_drive ssig_b 200
Rsdum sdum_drive sdum 200
Rsdum_b sdum_b_drive sdum_b 200
Rpres pres_drive pres 200
Rpres_b pres_b_drive pres_b 200
Rlatch latch_drive latch 200
Rlatch_b latch_b_drive latch_b 200

* load of the sequencer input
Cdec dec 0 5f

Xcore vdd 0 vamp vpre ib sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec core

* The StrongARM resolved the wrong way at ff_hot with the default tolerances, even with 50 mV
* between the preamplifier outputs; these are core_tran's
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
