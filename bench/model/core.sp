* Core for the model: C2 sampled in a threshold window, then the data windows on Cs
* bench/model.py includes this after the sign-off header and netlist, with pitch, sample_time and
* latch_time from the sequencer and amp_reset, the gain stage's reset level from the amps run. R
* comes at 1.1 us and every pitch after, the sampling switches close from R - 0.1 us to
* R + sample_time, precharge lasts until R - 0.2 us and the latch is one clock at R + latch_time in
* data windows. vamp steps from the reset level to the sampled level at R + 1.0 us, as an event would.
.param r0=1.1u tr=1n level=0.05 probe=0

* supply, and the bias block for vpre and the core's current
Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vmr_ref mr_ref 0 {vdd}
Vmr_ref_b mr_ref_b 0 0
Xbias vdd 0 iref vmid vmid_held vpre ib_int ib_gain ib mr_ref mr_ref_b bias
* the other bias outputs into levels near their own diodes
Vib_int ib_int 0 0.6
Vib_gain ib_gain 0 0.6
Cw_vpre vpre 0 30f
Cw_vmid vmid 0 20f
Cw_vmid_held vmid_held 0 20f

* gain stage output through 1 kohm: the reset level, and level above it from R + 1.0 us until the
* next slot's reset at R + latch_time + 0.1 us; data window 1 adds probe, which bench/model.py sets
* for each run. The levels must outlast the sample, since the switches open a driver delay after
* the sample edge.
Vreset amp_base 0 {amp_reset}
Vlevel amp_level amp_base pulse(0 {level} {r0+1.0u} {tr} {tr} {latch_time-0.9u-tr} {pitch})
Vprobe amp_drive amp_level pwl(0 0 {r0+pitch+1.0u} 0 {r0+pitch+1.0u+tr} {probe} {r0+pitch+latch_time+0.1u} {probe}
+ {r0+pitch+latch_time+0.1u+tr} 0)
Ramp amp_drive vamp 1k

* driver inputs as the logic bridge gives them, 1 ns edges
Vpre2 pre2_i 0 pwl(0 {vdd} {r0-0.2u} {vdd} {r0-0.2u+tr} 0)
Vsthr sthr_i 0 pwl(0 0 {r0-0.1u} 0 {r0-0.1u+tr} {vdd} {r0+sample_time} {vdd} {r0+sample_time+tr} 0)
Vssig ssig_i 0 pulse(0 {vdd} {r0-0.1u} {tr} {tr} {sample_time+0.1u-tr} {pitch})
Vsdum sdum_i 0 pulse(0 {vdd} {r0+pitch-0.1u} {tr} {tr} {sample_time+0.1u-tr} {pitch})
Vlatch latch_i 0 pulse(0 {vdd} {r0+pitch+latch_time} {tr} {tr} {0.1u-tr} {pitch})
* Cs and Cd precharge from the start of the next slot to R - 0.2 us
Vpres_first pres_first 0 pwl(0 {vdd} {r0-0.2u} {vdd} {r0-0.2u+tr} 0)
Vpres_data pres_i pres_first pulse(0 {vdd} {r0+latch_time+0.1u} {tr} {tr} {pitch-latch_time-0.3u-tr} {pitch})

* phases and complements from the pairs of ip/drivers.spice, with the drivers subcircuit's sizes
Xpre2 pre2_i pre2 pre2_b vdd 0 drivers_pair wnx=0.7 wpx=1.4 wnb=0.7 wpb=1.4
Xpres pres_i pres pres_b vdd 0 drivers_pair wnx=0.7 wpx=1.4 wnb=0.7 wpb=1.4
Xsthr sthr_i sthr sthr_b vdd 0 drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
Xssig ssig_i ssig ssig_b vdd 0 drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
Xsdum sdum_i sdum sdum_b vdd 0 drivers_pair wnx=0.5 wpx=1 wnb=0.5 wpb=1
Xlatch latch_i latch latch_b vdd 0 drivers_pair wnx=0.9 wpx=1.8 wnb=0.9 wpb=1.8

* time points around the strobe of data window 1, where the decisions are read
* A corner at least every 20 ps from 0.2 ns before the latch input edge to 3.8 ns after it keeps
* the regeneration off long steps.
Vguard guard 0 pulse(0 1 {r0+pitch+latch_time-0.2n} 20p 20p 10p 50p 80)

* load of the sequencer input
Cdec dec 0 5f

Xcore vdd 0 vamp vpre ib sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec core

* The StrongARM resolved the wrong way at ff_hot with the default tolerances, even with 50 mV
* between the preamplifier outputs; these are core_tran's
.option reltol=1e-5 vntol=1e-8 abstol=1e-14
