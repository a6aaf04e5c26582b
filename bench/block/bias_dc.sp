* bias block: output currents, taps, vpre kick recovery and resistor noise
.include ip/bias.spice

* supply and reference
vsup vdd 0 dc {vdd} ac 1
vblock vdd vdd_bias 0
iref vdd iref_src 5u
rref_out vdd iref_src 100meg
rref iref_src iref 100
* the gain-stage reference switch closed, as it is while mr_ref is high
xbias vdd_bias 0 iref vmid vmid_held vpre ib_int ib_gain ib_core vdd_bias 0 bias

* ib loads, one sweepable node through ammeters
vload load 0 0.75
vm_int ib_int load 0
vm_gain ib_gain load 0
vm_core ib_core load 0

* vpre kicks
* Each 1 pF MIM is precharged 0.4 V above or below vpre, then shared with
* it through a TG. The levels are set from the operating point.
vhigh high 0 1.3
vlow low 0 0.5
vpre_on pre_on 0 pwl(0 {vdd} 1.9u {vdd} 1.901u 0)
vshare_up share_up 0 pwl(0 0 2u 0 2.001u {vdd} 4u {vdd} 4.001u 0)
vshare_dn share_dn 0 pwl(0 0 7u 0 7.001u {vdd} 9u {vdd} 9.001u 0)
rg1 pre_on pre_on_g 1k
rg2 share_up share_up_g 1k
rg3 share_dn share_dn_g 1k
xinv1 pre_on_b pre_on_g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2 pre_on_b pre_on_g 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv3 share_up_b share_up_g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv4 share_up_b share_up_g 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv5 share_dn_b share_dn_g vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv6 share_dn_b share_dn_g 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge and sharing switches, sized like the core's precharge TGs
xsn1 high pre_on_g kick_up 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1 high pre_on_b kick_up vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2 low pre_on_g kick_dn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 low pre_on_b kick_dn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn3 kick_up share_up_g vpre 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp3 kick_up share_up_b vpre vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn4 kick_dn share_dn_g vpre 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp4 kick_dn share_dn_b vpre vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 1 pF each
xckick_up kick_up 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xckick_dn kick_dn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.control
* resistor noise, each divider at its own tap
* Per-device contributions need the trailing points-per-summary argument.
noise v(vmid) vsup dec 10 1 100meg 1
setplot noise2
let vmid_noise_uv = onoise_total*1e6
let noisy = 0
let silent = 0
foreach name xrm1 xrm2 xrm3 xrm4 xrm5 xrm6 xrm7 xrm8 xrm9 xrm10 xrm11 xrm12
  let part = onoise_total_r.xbias.{$name}.rbody_thermal
  if part > 0
    let noisy = noisy + 1
  else
    let silent = silent + 1
    echo "silent resistor: $name"
  end
end
noise v(vpre) vsup dec 10 1 100meg 1
setplot noise4
let vpre_noise_uv = onoise_total*1e6
let noisy = noise2.noisy
let silent = noise2.silent
foreach name xrn xrp xrp1 xrp2 xrp3 xrp4 xrp5 xrp6 xrp7 xrp8 xrp9 xrp10 xrp11 xrp12
  let part = onoise_total_r.xbias.{$name}.rbody_thermal
  if part > 0
    let noisy = noisy + 1
  else
    let silent = silent + 1
    echo "silent resistor: $name"
  end
end
let noisy_resistors = noisy
let silent_resistors = silent
let vmid_noise_uv = noise2.vmid_noise_uv
print vmid_noise_uv vpre_noise_uv noisy_resistors silent_resistors

* measured nodes only
save v(vmid) v(vpre) v(load) v(vdd) i(vm_int) i(vm_gain) i(vm_core) i(vblock) i(vsup)

* operating point
op
let vsupply = v(vdd)
let vmid = v(vmid)
let vpre = v(vpre)
let supply_ua = i(vblock)*1e6
let total_ua = -i(vsup)*1e6
let vmid_err_mv = (v(vmid) - v(vdd)/2)*1000
let vpre_vmid_mv = (v(vpre) - v(vmid))*1000
print vmid vpre vmid_err_mv vpre_vmid_mv supply_ua total_ua
let kick_high = vpre + 0.4
let kick_low = vpre - 0.4
let vtop = vsupply - 0.45
set top = $&vtop
set supply_dc = $&vsupply
alter vhigh dc = kick_high
alter vlow dc = kick_low

* load sweep
dc vload 0 1.9 0.005
let iint = i(vm_int)*1e6
let igain = i(vm_gain)*1e6
let icore = i(vm_core)*1e6
meas dc int_0p5_ua find iint at=0.5
meas dc int_1p0_ua find iint at=1.0
meas dc gain_0p5_ua find igain at=0.5
meas dc gain_1p0_ua find igain at=1.0
meas dc core_0p5_ua find icore at=0.5
meas dc core_1p0_ua find icore at=1.0
meas dc int_max max iint from=0.3 to=$top
meas dc int_min min iint from=0.3 to=$top
meas dc gain_max max igain from=0.3 to=$top
meas dc gain_min min igain from=0.3 to=$top
meas dc core_max max icore from=0.3 to=$top
meas dc core_min min icore from=0.3 to=$top
let int_span_pct = 100*(int_max - int_min)/int_1p0_ua
let gain_span_pct = 100*(gain_max - gain_min)/gain_1p0_ua
let core_span_pct = 100*(core_max - core_min)/core_1p0_ua
let int_droop = 0.98*int_1p0_ua
print int_span_pct gain_span_pct core_span_pct
meas dc droop_v when iint=$&int_droop fall=last
let headroom_v = $supply_dc - droop_v
print headroom_v

* kick recovery
tran 1n 10u
meas tran vpre_before_up find v(vpre) at=1.95u
meas tran vpre_before_dn find v(vpre) at=6.95u
let dev_up = abs(v(vpre) - vpre_before_up)
let dev_dn = abs(v(vpre) - vpre_before_dn)
meas tran kick_up_peak_mv max dev_up from=2u to=4u
meas tran kick_dn_peak_mv max dev_dn from=7u to=9u
meas tran settle_up when dev_up=1e-4 fall=last from=2u to=3.9u
meas tran settle_dn when dev_dn=1e-4 fall=last from=7u to=8.9u
let kick_up_peak_mv = kick_up_peak_mv*1000
let kick_dn_peak_mv = kick_dn_peak_mv*1000
let recovery_up_us = (settle_up - 2u)*1e6
let recovery_dn_us = (settle_dn - 7u)*1e6
meas tran dev_up_1us find dev_up at=3u
meas tran dev_dn_1us find dev_dn at=8u
let residue_up_1us_uv = dev_up_1us*1e6
let residue_dn_1us_uv = dev_dn_1us*1e6
print kick_up_peak_mv kick_dn_peak_mv recovery_up_us recovery_dn_us residue_up_1us_uv residue_dn_1us_uv
.endc
.end
