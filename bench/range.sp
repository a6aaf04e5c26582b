* Donqs range: integrator output against held charge over plus and minus 200 fC
.include ip/integrator.spice
.include ip/gain8.spice
.include ip/core.spice
.include ip/bias.spice
.include ip/drivers.spice
.include bench/sensor.spice

* Each point is its own transient: master reset, release, one charge step at 2 us, and vint
* read 2 us later, so every point starts from the same reset and none carries settling.
.param cinj=100f
.csparam injection={cinj}

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 5u

* calibration levels equal, so Ccal carries no step
Vcal cal_source 0 1.25
Rcalh cal_source vcalh 1k
Rcall cal_source vcall 1k

* phases as in a data window: mr_ref opens at 0.8 us and S1 at 1.0 us, the gain stage stays
* in reset so that C1 loads vint as it does between windows, and Ccal sits on vcalh
Vmr mr_source 0 pwl(0 {vdd} 1.0u {vdd} 1.001u 0)
Rmr mr_source mr_i 200
Vmr_ref mr_ref_source 0 pwl(0 {vdd} 0.8u {vdd} 0.801u 0)
Rmr_ref mr_ref_source mr_ref_i 200
Vgsr gsr_source 0 {vdd}
Rgsr gsr_source gsr_i 200
Vcal_phase cal_phase_source 0 {vdd}
Rcal_phase cal_phase_source cal_i 200
Vidle idle 0 0

Xintegrator vdd 0 in vint vmid ib_int mr mr_b mr_ref mr_ref_b calh calh_b call call_b vcalh vcall integrator
Xgain8 vdd 0 vint vamp vmid_held ib_gain gsr gsr_b gain8
Xcore vdd 0 vamp vpre ib_core sthr sthr_b ssig ssig_b sdum sdum_b pre2 pre2_b pres pres_b latch latch_b dec core
Xbias vdd 0 iref vmid vmid_held vpre ib_int ib_gain ib_core mr_ref mr_ref_b bias
Xdrivers vdd 0 mr_i mr_ref_i gsr_i cal_i idle idle idle idle idle idle
+ mr mr_b mr_ref mr_ref_b gsr gsr_b calh calh_b call call_b pre2 pre2_b pres pres_b
+ sthr sthr_b ssig ssig_b sdum sdum_b latch latch_b drivers

* wire estimates as in the channel
Cw_vint vint 0 20f
Cw_vamp vamp 0 30f
Cw_vmid vmid 0 20f
Cw_vmid_held vmid_held 0 20f
Cw_vpre vpre 0 30f

* charge step on vq, set for each point; no leakage, so the held charge is the step alone
Vq vq 0 pwl(0 0 2u 0 2.001u 0)
Xsensor in 0 vq sensor cinj={cinj} ileak=0

.control
set range_points = ( -200 -180 -160 -140 -120 -100 -80 -60 -40 -20 -10 -5 0 5 10 20 40 60 80 100 120 140 160 180 200 )
save v(vint)
foreach charge_fc $range_points
  let step_v = $charge_fc * 1e-15 / injection
  alter @Vq[pwl] = [ 0 0 2u 0 2.001u $&step_v ]
  tran 2n 4.0u 0 10n
  meas tran baseline find v(vint) at=1.95u
  meas tran held find v(vint) at=4.0u
  let move_mv = (held - baseline) * 1e3
  echo "range_point charge_fc = $charge_fc vint_v = $&held baseline_v = $&baseline move_mv = $&move_mv"
  destroy
end
.endc
.end
