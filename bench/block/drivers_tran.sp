* phase drivers: edges, pair skew, cal non-overlap and supply current
.include ip/drivers.spice

vsup vdd 0 {vdd}
vblock vdd vdd_drv 0

* inputs from the logic bridge, 1 ns edges through 200 ohm
vmr mr_s 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.1u {vdd} 1.101u 0)
vmr_ref mr_ref_s 0 pwl(0 0 0.15u 0 0.151u {vdd} 0.9u {vdd} 0.901u 0)
vgsr gsr_s 0 pwl(0 0 0.2u 0 0.201u {vdd} 3.0u {vdd} 3.001u 0)
vpre2 pre2_s 0 pwl(0 0 0.25u 0 0.251u {vdd} 2.9u {vdd} 2.901u 0)
vpres pres_s 0 pwl(0 0 0.3u 0 0.301u {vdd} 2.85u {vdd} 2.851u 0)
vsthr sthr_s 0 pwl(0 0 2.9u 0 2.901u {vdd} 4.5u {vdd} 4.501u 0)
vssig ssig_s 0 pwl(0 0 2.95u 0 2.951u {vdd} 4.55u {vdd} 4.551u 0)
vsdum sdum_s 0 pwl(0 0 3.05u 0 3.051u {vdd} 4.45u {vdd} 4.451u 0)
vcal cal_s 0 pwl(0 0 3.5u 0 3.501u {vdd} 4.8u {vdd} 4.801u 0)
vlatch latch_s 0 pwl(0 0 4.6u 0 4.601u {vdd} 4.7u {vdd} 4.701u 0)
rmr mr_s mr_i 200
rmr_ref mr_ref_s mr_ref_i 200
rgsr gsr_s gsr_i 200
rpre2 pre2_s pre2_i 200
rpres pres_s pres_i 200
rsthr sthr_s sthr_i 200
rssig ssig_s ssig_i 200
rsdum sdum_s sdum_i 200
rcal cal_s cal_i 200
rlatch latch_s latch_i 200

xdrv vdd_drv 0 mr_i mr_ref_i gsr_i cal_i pre2_i pres_i sthr_i ssig_i sdum_i latch_i
+ mr mr_b mr_ref mr_ref_b gsr gsr_b calh calh_b call call_b pre2 pre2_b pres pres_b
+ sthr sthr_b ssig ssig_b sdum sdum_b latch latch_b drivers

* gate loads as MIM capacitors
* 150 fF
xc_mr mr 0 sky130_fd_pr__cap_mim_m3_1 w=8.51 l=8.51
* 20 fF
xc_mr_b mr_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc_gsr gsr 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc_gsr_b gsr_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc_sthr sthr 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc_sthr_b sthr_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc_ssig ssig 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc_ssig_b ssig_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc_sdum sdum 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xc_sdum_b sdum_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
* 30 fF
xc_pre2 pre2 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xc_pre2_b pre2_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xc_pres pres 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
xc_pres_b pres_b 0 sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72
* 40 fF
xc_latch latch 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
xc_latch_b latch_b 0 sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* 15 fF
xc_mr_ref mr_ref 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xc_mr_ref_b mr_ref_b 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xc_calh calh 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xc_calh_b calh_b 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xc_call call 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59
xc_call_b call_b 0 sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59

.control
save v(vdd) i(vblock) v(mr) v(mr_b) v(mr_ref) v(mr_ref_b) v(gsr) v(gsr_b) v(calh) v(calh_b)
+ v(call) v(call_b) v(pre2) v(pre2_b) v(pres) v(pres_b) v(sthr) v(sthr_b) v(ssig) v(ssig_b)
+ v(sdum) v(sdum_b) v(latch) v(latch_b)
tran 0.1n 5.2u
let supply = v(vdd)[0]
let low = 0.1*supply
let half = 0.5*supply
let high = 0.9*supply
set low = $&low
set half = $&half
set high = $&high

* edges, 10 to 90 percent
let worst_rise_ns = 0
let worst_fall_ns = 0
let failed = 0
foreach node mr mr_b mr_ref mr_ref_b gsr gsr_b calh calh_b call call_b pre2 pre2_b pres pres_b sthr sthr_b ssig ssig_b sdum sdum_b latch latch_b
  let edge = 1
  meas tran edge trig v($node) val=$low rise=1 targ v($node) val=$high rise=1
  if edge > worst_rise_ns*1e-9
    let worst_rise_ns = edge*1e9
    set worst_rise_node = $node
  end
  if edge >= 1
    let failed = failed + 1
  end
  let edge = 1
  meas tran edge trig v($node) val=$high fall=1 targ v($node) val=$low fall=1
  if edge > worst_fall_ns*1e-9
    let worst_fall_ns = edge*1e9
    set worst_fall_node = $node
  end
  if edge >= 1
    let failed = failed + 1
  end
end
echo "slowest rise: $worst_rise_node, slowest fall: $worst_fall_node"

* pair skew at half supply, both edges
let worst_skew_ps = 0
foreach pair mr mr_ref gsr pre2 pres sthr ssig sdum latch calh call
  let skew = 1
  meas tran skew trig v($pair) val=$half rise=1 targ v({$pair}_b) val=$half fall=1
  if abs(skew) >= 1
    let failed = failed + 1
  end
  if abs(skew)*1e12 > worst_skew_ps
    let worst_skew_ps = abs(skew)*1e12
    set worst_skew_pair = $pair
  end
  let skew = 1
  meas tran skew trig v($pair) val=$half fall=1 targ v({$pair}_b) val=$half rise=1
  if abs(skew) >= 1
    let failed = failed + 1
  end
  if abs(skew)*1e12 > worst_skew_ps
    let worst_skew_ps = abs(skew)*1e12
    set worst_skew_pair = $pair
  end
end
echo "worst skew: $worst_skew_pair"

* cal non-overlap, from the falling phase reaching 10 percent to the rising one leaving it
meas tran gap_rise trig v(call) val=$low fall=1 targ v(calh) val=$low rise=1
meas tran gap_fall trig v(calh) val=$low fall=1 targ v(call) val=$low rise=1
let cal_gap_rise_ns = gap_rise*1e9
let cal_gap_fall_ns = gap_fall*1e9

* supply current over 5 us with every phase toggling once
meas tran charge integ i(vblock) from=0.05u to=5.05u
let supply_ua = charge/5u*1e6
meas tran idle_na avg i(vblock) from=5.1u to=5.2u
let idle_na = idle_na*1e9
let failed_measures = failed
print worst_rise_ns worst_fall_ns worst_skew_ps cal_gap_rise_ns cal_gap_fall_ns supply_ua idle_na failed_measures
.endc
.end
