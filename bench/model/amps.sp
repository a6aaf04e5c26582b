* Integrator and gain stage for the model: one event after the release, the rails and the calibration steps
* bench/model.py includes this after the sign-off header and netlist and the sensor model.
* The phases follow the threshold window: mr_ref opens at 0.8 us, S1 at 1.0 us, S2 at R = 3.0 us,
* and C2 and Cs load vamp from R - 0.1 us to R + sample_time, which bench/model.py sets along with
* cal_time. The drivers raise cal at cal_edge, and Ccal's bottom plate moves by cal_step from vcall to
* vcalh through the integrator's own switches. The calibration runs raise cal at R + cal_time, as in the
* threshold window, and the event runs not at all.
.param cinj=50f
.csparam injection={cinj}

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 5u

* calibration levels through 1 kohm, vcalh at 1.25 V as in bench/stimulus.spice
.param cal_step=0 cal_edge=1
Vcalh vcalh_source 0 1.25
Rcalh vcalh_source vcalh 1k
Vcall vcall_source 0 pwl(0 {1.25 - cal_step})
Rcall vcall_source vcall 1k

* phases through 200 ohm, 1 ns edges
Vmr mr_source 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0)
Rmr mr_source mr_i 200
Vmr_ref mr_ref_source 0 pwl(0 {vdd} 0.8u {vdd} 0.801u 0)
Rmr_ref mr_ref_source mr_ref_i 200
Vgsr gsr_source 0 pwl(0 {vdd} 3.0u {vdd} 3.001u 0)
Rgsr gsr_source gsr_i 200
Vcal_phase cal_phase_source 0 pwl(0 0 {cal_edge} 0 {cal_edge + 1n} {vdd})
Rcal_phase cal_phase_source cal_i 200
Vpre pre_source 0 pwl(0 {vdd} 2.8u {vdd} 2.801u 0)
Rpre2 pre_source pre2_i 200
Rpres pre_source pres_i 200
Vsample sample_source 0 pwl(0 0 2.9u 0 2.901u {vdd} {3.0u + sample_time} {vdd} {3.0u + sample_time + 1n} 0)
Rsthr sample_source sthr_i 200
Rssig sample_source ssig_i 200
Vidle idle 0 0

Xintegrator vdd 0 in vint vmid ib_int mr mr_b mr_ref mr_ref_b calh calh_b call call_b vcalh vcall integrator
Xgain8 vdd 0 vint vamp vmid_held ib_gain gsr gsr_b gain8
Xcore vdd 0 vamp vpre ib_core sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec core
Xbias vdd 0 iref vmid vmid_held vpre ib_int ib_gain ib_core mr_ref mr_ref_b bias
Xdrivers vdd 0 mr_i mr_ref_i gsr_i cal_i pre2_i pres_i sthr_i ssig_i idle idle
+ mr mr_b mr_ref mr_ref_b gsr gsr_b calh calh_b call call_b pre2 pre2_b pres pres_b
+ sthr sthr_b ssig ssig_b sdum sdum_b latch latch_b drivers

* wire estimates as in the channel
Cw_vint vint 0 20f
Cw_vamp vamp 0 30f
Cw_vmid vmid 0 20f
Cw_vmid_held vmid_held 0 20f
Cw_vpre vpre 0 30f
Cw_dec dec 0 5f

* the event at R + 1.0 us; bench/model.py sets its step for each run
Vq vq 0 pwl(0 0 4.0u 0 4.001u 0)
Xsensor in 0 vq sensor cinj={cinj}

* start in the reset state, as the channel benches do
.ic v(xintegrator.vhold)={0.5*vdd} v(in)={0.5*vdd} v(vint)={0.5*vdd} v(xgain8.sum)={0.5*vdd} v(vamp)={0.5*vdd}
