* Calibration charge: Ccal's bottom plate stepped through the integrator's own switches
* bench/model.py includes this after the sign-off header and netlist and the sensor model, with
* cal_time and sample_time from the sequencer. mr_ref opens at 0.8 us and S1 at 1.0 us, and the
* drivers raise cal at cal_edge, which bench/model.py sets beyond the run for the runs without a step.
.param cinj=50f
.csparam injection={cinj}
.param cal_step=0.8 cal_edge=1.5u

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 5u

* calibration levels through 1 kohm, as in bench/stimulus.spice
Vcalh vcalh_source 0 1.25
Rcalh vcalh_source vcalh 1k
Vcall vcall_source 0 {1.25 - cal_step}
Rcall vcall_source vcall 1k

* phases through 200 ohm, 1 ns edges
Vmr mr_source 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0)
Rmr mr_source mr_i 200
Vmr_ref mr_ref_source 0 pwl(0 {vdd} 0.8u {vdd} 0.801u 0)
Rmr_ref mr_ref_source mr_ref_i 200
Vcal_phase cal_phase_source 0 pwl(0 0 {cal_edge} 0 {cal_edge + 1n} {vdd})
Rcal_phase cal_phase_source cal_i 200
Vidle idle 0 0

Xintegrator vdd 0 in vint vmid ib_int mr mr_b mr_ref mr_ref_b calh calh_b call call_b vcalh vcall integrator
Xbias vdd 0 iref vmid vmid_held vpre ib_int ib_gain ib_core mr_ref mr_ref_b bias
Xdrivers vdd 0 mr_i mr_ref_i idle cal_i idle idle idle idle idle idle
+ mr mr_b mr_ref mr_ref_b gsr gsr_b calh calh_b call call_b pre2 pre2_b pres pres_b
+ sthr sthr_b ssig ssig_b sdum sdum_b latch latch_b drivers

* the gain stage's and the core's bias outputs into diode loads near their own levels
Vib_gain ib_gain 0 0.6
Vib_core ib_core 0 0.6

* wire estimates as in the channel
Cw_vint vint 0 20f
Cw_vmid vmid 0 20f
Cw_vmid_held vmid_held 0 20f
Cw_vpre vpre 0 30f

* the reference event, at cal_edge; bench/model.py sets its step
Vq vq 0 pwl(0 0 1.5u 0 1.501u 0)
Xsensor in 0 vq sensor cinj={cinj}

* start in the reset state, as the channel benches do
.ic v(xintegrator.vhold)={0.5*vdd} v(in)={0.5*vdd} v(vint)={0.5*vdd}
