* Donqs noise: .noise in the amplifying and the gain-reset state, quad-weighted by bench/noise_estimate.py
.include ip/integrator.spice
.include ip/gain8.spice
.include ip/core.spice
.include ip/bias.spice
.include bench/sensor.spice

Vdd vdd 0 {vdd}
Iref vdd iref 5u
Vlow low 0 0
Vhigh high 0 {vdd}
Vcal vcal 0 {0.5*vdd - 0.06}
.param gain_reset=0
Vgsr gsr 0 {gain_reset*vdd}
Vgsr_b gsr_b 0 {(1-gain_reset)*vdd}

* The OTAs and their networks are placed apart so that the held nodes vhold, vmid_held and sum can
* take a DC path. Each 1 Gohm path is noiseless and puts its pole below 1 kHz, where the
* quad weighting is below 1e-8.
Xint_ota vdd 0 vhold in vint ib_int integrator_ota
Xint_network vdd 0 in vint vhold vmid low high low high low high high low vcal vcal integrator_network
Xgain_ota vdd 0 vmid_held sum vamp ib_gain gain8_ota
Xgain_network vdd 0 vint sum vamp gsr gsr_b gain8_network
Rhold vhold vmid 1G noisy=0
Rheld vmid_held vmid 1G noisy=0
Rintegrator vint in 1G noisy=0
Rgain vamp sum 1G noisy=0

* Cs and Cd load vamp as in a data window; C2 sits on vpre
Xcore vdd 0 vamp vpre ib_core low high high low high low high low low high low high dec core
Xbias vdd 0 iref vmid vmid_held vpre ib_int ib_gain ib_core low high bias

* sensor with its leakage left out: its shot noise belongs to the sensor
Xsensor in 0 0 sensor ileak=0
Itest 0 in dc 0 ac 1

.control
op
let vhold_v = v(vhold)
let vint_v = v(vint)
let vamp_v = v(vamp)
echo "vint_op = $&vint_v"
echo "vamp_op = $&vamp_v"

* charge gain at 20 kHz, V/C
ac lin 1 20k 20k
let charge_gain = abs(v(vamp)) * 2 * pi * 20e3
echo "charge_gain_v_per_c = $&charge_gain"

* amplifying state
noise v(vamp) Itest lin 4000 1k 20meg
setplot noise1
wrdata noise_amplifying.txt onoise_spectrum
setplot noise2
let amplifying_total = onoise_total
echo "amplifying_total_v = $&amplifying_total"

* gain stage in reset, integrator amplifying
alterparam gain_reset=1
reset
noise v(vamp) Itest dec 50 10 1g
setplot noise4
let reset_total = onoise_total
echo "reset_total_v = $&reset_total"
.endc
.end
