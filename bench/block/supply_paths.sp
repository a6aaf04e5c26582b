* Supply paths to vamp in the amplifying state, one block's supply moved at a time
.include ip/integrator.spice
.include ip/gain8.spice
.include ip/core.spice
.include ip/bias.spice
.include bench/sensor.spice

* One source per block, with ac 1 on one of them at a time. The phase level stands for the
* drivers' high output, which reaches the switch gates that are on in a data window.
.param ac_ota1=0 ac_ota2=0 ac_networks=0 ac_phases=0 ac_bias=0 ac_core=0
Vdd_ota1 vdd_ota1 0 dc {vdd} ac {ac_ota1}
Vdd_ota2 vdd_ota2 0 dc {vdd} ac {ac_ota2}
Vdd_networks vdd_networks 0 dc {vdd} ac {ac_networks}
Vhigh high 0 dc {vdd} ac {ac_phases}
Vdd_bias vdd_bias 0 dc {vdd} ac {ac_bias}
Vdd_core vdd_core 0 dc {vdd} ac {ac_core}
Vlow low 0 0
Iref vdd_bias iref 5u
Vcal vcal 0 1.25

* The held nodes take their DC path through 1 TH chokes, which are open at 20 kHz. The noise
* bench's 1 Gohm would let vmid reach vhold there and read as 0.003 fC per mV.
Xint_ota vdd_ota1 0 vhold in vint ib_int integrator_ota
Xint_network vdd_networks 0 in vint vhold vmid low high low high high low low high vcal vcal integrator_network
Xgain_ota vdd_ota2 0 reference sum vamp ib_gain gain8_ota
* live_reference=1 puts the gain stage back on the divider tap, as it was before the hold
.param live_reference=0
Rlive reference vmid {1 + (1 - live_reference)*1e12} noisy=0
Rkept reference vmid_held {1 + live_reference*1e12} noisy=0
Xgain_network vdd_networks 0 vint sum vamp low high gain8_network
Lhold vhold vmid 1t
Lheld vmid_held vmid 1t
Lintegrator vint in 1t
Lgain vamp sum 1t

* Cs and Cd on vamp as in a data window
Xcore vdd_core 0 vamp vpre ib_core low high high low high low high low low high low high dec core
Xbias vdd_bias 0 iref vmid vmid_held vpre ib_int ib_gain ib_core low high bias

Xsensor in 0 0 sensor ileak=0
Itest 0 in dc 0 ac 0

.control
op

* charge gain at 20 kHz, V/C
alter Itest ac = 1
ac lin 1 20k 20k
let charge_gain = abs(v(vamp)) * 2 * pi * 20e3
echo "charge_gain_v_per_c = $&charge_gain"
alter Itest ac = 0

* The 20 kHz point stands for a move held from the middle of a window to its sample: the
* amplifiers settle in under 1 us. fC per mV of supply.
foreach block ota1 ota2 networks phases bias core
  alterparam ac_$block = 1
  reset
  ac lin 1 20k 20k
  let fc_per_mv = abs(v(vamp)) / ac1.charge_gain * 1e-3 * 1e15
  let vmid_per_v = abs(v(vmid))
  let vpre_per_v = abs(v(vpre))
  echo "fc_per_mv_$block = $&fc_per_mv"
  echo "vmid_per_v_$block = $&vmid_per_v"
  echo "vpre_per_v_$block = $&vpre_per_v"
  alterparam ac_$block = 0
end

* every block at once, so the paths add with their signs
foreach block ota1 ota2 networks phases bias core
  alterparam ac_$block = 1
end
reset
ac lin 1 20k 20k
let fc_per_mv = abs(v(vamp)) / ac1.charge_gain * 1e-3 * 1e15
echo "fc_per_mv_all = $&fc_per_mv"
.endc
.end
