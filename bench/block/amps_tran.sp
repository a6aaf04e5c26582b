* Integrator and gain stage, master reset and one 3 fC event
.include ip/integrator.spice
.include ip/gain8.spice

.param charge=3f
.param leak=1n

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

* Phases, asserted from the start so that the operating point is the reset state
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

* Sensor
csensor in 0 10p
ileak 0 in {leak}
vevent event_src 0 pwl(0 0 4u 0 4.001u {charge/10f})
revent event_src event 1k
cevent event in 10f

xintegrator vdd_int 0 in vint mid ib_int mr mr_b mr_ref mr_ref_b calh calh_b call call_b vcalh vcall integrator
xgain vdd_gain 0 vint vamp mid ib_gain gsr gsr_b gain8

* Sampling capacitors and their switch parasitics
cload vamp 0 2.1p

.save vint vamp i(vddint) i(vddgain)

.control

* Samples on a 5 ns grid
let step = 5n
let k = floor(3.0u/step + 0.5)
set k30 = $&k
let k = floor(3.9u/step + 0.5)
set k39 = $&k
let k = floor(5.0u/step + 0.5)
set k50 = $&k
let k = floor(7.5u/step + 0.5)
set k75 = $&k

* Event run
tran 5n 8u 0 5n
linearize vint vamp vddint#branch vddgain#branch
let current_int = -mean(vddint#branch[$k50,$k75])*1e6
let current_gain = -mean(vddgain#branch[$k50,$k75])*1e6
let sample = vint[$k75]
set vint_event = $&sample
let sample = vamp[$k75]
set vamp_event = $&sample
let sample = vamp[$k39]
set vamp_reset = $&sample
set current_int = $&current_int
set current_gain = $&current_gain

* Reference run without the event
alterparam charge=0
reset
tran 5n 8u 0 5n
linearize vint vamp
let gain = ($vamp_event - vamp[$k75])*1e3/3
let slope = (vint[$k75] - vint[$k50])/2.5
let residue = vint[$k30] - (vint[$k50] - 2.0*slope)
let residue_uv = residue*1e6
let residue_fc = residue*0.65e-12*1e15

echo charge_gain_mv_fc = $&gain
echo vint_v = $vint_event
echo vamp_v = $vamp_event
echo vamp_reset_v = $vamp_reset
echo i_integrator_ua = $current_int
echo i_gain8_ua = $current_gain
echo s1_residue_uv = $&residue_uv
echo s1_residue_fc = $&residue_fc
.endc
.end
