* Donqs margins: vds - vdsat of every OTA device, amplifying state of the threshold window
.include ip/channel.spice
.include bench/sensor.spice

.param cal_step=0.12 reset_release=200n supply_start=1 supply_ramp=1u cinj=50f
.param vcall_move=0 vcall_move_time=100u

.include bench/stimulus.spice

Vevent0 vq 0 0
Xsensor in 0 vq sensor cinj={cinj}

.control
save v(xdut.vint) v(xdut.vamp) v(xdut.xintegrator.xota.fold1) v(xdut.xintegrator.xota.fold2)
+ v(xdut.xintegrator.xota.mirror) v(xdut.xintegrator.xota.cascode) v(xdut.xintegrator.xota.top1) v(xdut.xintegrator.xota.top2)
+ v(xdut.xintegrator.xota.tail)

* R + 2.0 us of the threshold window, ahead of the calibration step
* A 5 ns step limit keeps ngspice from rejecting a time point behind a clock edge that
* Icarus has already taken, which the co-simulation reports as a time reversal.
let stop = r0 + 2.0u
tran 2n $&stop 0 5n

* BSIM4 gives vds and vdsat in the device's own polarity, so the margin of a PMOS is
* |vds| - |vdsat| as well. bench/margins.py turns these lines into figures.
let count = 0
foreach device
+ xintegrator.xota.xnbias.msky130_fd_pr__nfet_01v8
+ xintegrator.xota.xntail.msky130_fd_pr__nfet_01v8
+ xintegrator.xota.xptaild.msky130_fd_pr__pfet_01v8
+ xintegrator.xota.xpncas.msky130_fd_pr__pfet_01v8
+ xintegrator.xota.xncasd.msky130_fd_pr__nfet_01v8
+ xintegrator.xota.xptail.msky130_fd_pr__pfet_01v8
+ xintegrator.xota.xpinp.msky130_fd_pr__pfet_01v8_lvt
+ xintegrator.xota.xpinn.msky130_fd_pr__pfet_01v8_lvt
+ xintegrator.xota.xnfold1.msky130_fd_pr__nfet_01v8
+ xintegrator.xota.xnfold2.msky130_fd_pr__nfet_01v8
+ xintegrator.xota.xncas1.msky130_fd_pr__nfet_01v8
+ xintegrator.xota.xncas2.msky130_fd_pr__nfet_01v8
+ xintegrator.xota.xpcas1.msky130_fd_pr__pfet_01v8_lvt
+ xintegrator.xota.xpcas2.msky130_fd_pr__pfet_01v8_lvt
+ xintegrator.xota.xptop1.msky130_fd_pr__pfet_01v8_lvt
+ xintegrator.xota.xptop2.msky130_fd_pr__pfet_01v8_lvt
+ xgain8.xota.xnbias.msky130_fd_pr__nfet_01v8
+ xgain8.xota.xntail.msky130_fd_pr__nfet_01v8
+ xgain8.xota.xptaild.msky130_fd_pr__pfet_01v8
+ xgain8.xota.xpncas.msky130_fd_pr__pfet_01v8
+ xgain8.xota.xncasd.msky130_fd_pr__nfet_01v8
+ xgain8.xota.xnpcas.msky130_fd_pr__nfet_01v8
+ xgain8.xota.xpcasd.msky130_fd_pr__pfet_01v8_lvt
+ xgain8.xota.xptail.msky130_fd_pr__pfet_01v8
+ xgain8.xota.xpinp.msky130_fd_pr__pfet_01v8_lvt
+ xgain8.xota.xpinn.msky130_fd_pr__pfet_01v8_lvt
+ xgain8.xota.xnfold1.msky130_fd_pr__nfet_01v8
+ xgain8.xota.xnfold2.msky130_fd_pr__nfet_01v8
+ xgain8.xota.xncas1.msky130_fd_pr__nfet_01v8
+ xgain8.xota.xncas2.msky130_fd_pr__nfet_01v8
+ xgain8.xota.xpcas1.msky130_fd_pr__pfet_01v8_lvt
+ xgain8.xota.xpcas2.msky130_fd_pr__pfet_01v8_lvt
+ xgain8.xota.xptop1.msky130_fd_pr__pfet_01v8
+ xgain8.xota.xptop2.msky130_fd_pr__pfet_01v8
  set instance = "@m.xdut.$device"
  let vds = {$instance}[vds]
  let vdsat = {$instance}[vdsat]
  let id = {$instance}[id]
  let gm = {$instance}[gm]
  let gds = {$instance}[gds]
  echo "device $device $&vds $&vdsat $&id $&gm $&gds"
  let count = count + 1
end
echo "devices = $&count"

* folding and mirror nodes of the integrator
let last = length(time) - 1
foreach node fold1 fold2 mirror cascode top1 top2 tail
  let level = v(xdut.xintegrator.xota.$node)[last]
  echo "integrator_v_$node = $&level"
end
let level = v(xdut.vint)[last]
echo "vint_v = $&level"
let level = v(xdut.vamp)[last]
echo "vamp_v = $&level"
.endc
.end
