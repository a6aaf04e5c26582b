* Integrator and gain stage, step response to a charge in the amplifying state
.include ip/integrator.spice
.include ip/gain8.spice

.param charge=20f
.csparam charge_fc={charge*1e15}

* Supplies, one a block
vddint vdd_int 0 {vdd}
vddgain vdd_gain 0 {vdd}
vmid mid_src 0 {vdd/2}
rmid mid_src mid 1k
iibint 0 ib_int 5u
iibgain 0 ib_gain 5u

* Calibration levels, with call asserted throughout
vcalh calh_src 0 {vdd/2+0.03}
rcalh calh_src vcalh 100
vcall call_src 0 {vdd/2-0.03}
rcall call_src vcall 100
vcalhp calh 0 0
vcalhn calh_b 0 {vdd}
vcallp call 0 {vdd}
vcalln call_b 0 0

* Phases: master reset, then the gain stage released at 3 us
vmr mr_src 0 pulse({vdd} 0 1u 1n 1n 20u 40u)
rmr mr_src mr 50
vmrb mrb_src 0 pulse(0 {vdd} 1u 1n 1n 20u 40u)
rmrb mrb_src mr_b 50
vref ref_src 0 pulse({vdd} 0 0.8u 1n 1n 20u 40u)
rref ref_src mr_ref 50
vrefb refb_src 0 pulse(0 {vdd} 0.8u 1n 1n 20u 40u)
rrefb refb_src mr_ref_b 50
vgsr gsr_src 0 pulse({vdd} 0 3u 1n 1n 20u 40u)
rgsr gsr_src gsr 50
vgsrb gsrb_src 0 pulse(0 {vdd} 3u 1n 1n 20u 40u)
rgsrb gsrb_src gsr_b 50

* Sensor without leakage, and the step at 4 us
csensor in 0 10p
vevent event_src 0 pwl(0 0 4u 0 4.001u {charge/10f}) ac 1
revent event_src event 1k
cevent event in 10f

xintegrator vdd_int 0 in vint mid ib_int mr mr_b mr_ref mr_ref_b calh calh_b call call_b vcalh vcall integrator
xgain vdd_gain 0 vint vamp mid ib_gain gsr gsr_b gain8

* Sampling capacitors and their switch parasitics
cload vamp 0 2.1p

.save vint vamp

.control
let event_fc = charge_fc
tran 2n 12u 0 2n
linearize vint vamp
set event_plot = $curplot
alterparam charge=0
reset
tran 2n 12u 0 2n
linearize vint vamp
set reference_plot = $curplot

* the event's own response, less the release transients of the reference run
let move_int = {$event_plot}.vint - {$reference_plot}.vint
let move_amp = {$event_plot}.vamp - {$reference_plot}.vamp
let final_int = move_int[length(move_int) - 1]
let final_amp = move_amp[length(move_amp) - 1]
let residue_int = move_int / final_int - 1
let residue_amp = move_amp / final_amp - 1
let gain_int_mv_fc = -final_int * 1e3 / event_fc
let gain_amp_mv_fc = final_amp * 1e3 / event_fc
echo "gain_int_mv_fc = $&gain_int_mv_fc"
echo "gain_amp_mv_fc = $&gain_amp_mv_fc"
wrdata step.txt residue_int residue_amp
* residues in percent of the step, by time after the event
foreach after 500 1000 1500 2000 2500 3000 3500 4000
  let k = floor((4u + $after * 1n)/2n + 0.5)
  let ri = residue_int[k] * 100
  let ra = residue_amp[k] * 100
  echo "residue_int_$after = $&ri"
  echo "residue_amp_$after = $&ra"
end
.endc
.end
