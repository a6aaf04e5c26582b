* Donqs noise: .noise in the amplifying and the gain-reset state and of the comparator, weighted by bench/noise_estimate.py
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

* Summing node capacitance
* A copy of the gain stage in the amplifying state with sum driven and every other node held.
* Its current, less C1 and Cfb, gives Cp, the summing node's own capacitance (OTA2's input,
* S2's junctions), which carries the reset sample to vamp with C1. Every node of the copy is
* held by an ideal source, so its noise reaches no output below.
Vprobe_sum probe_sum 0 dc {0.5*vdd} ac 1
Vprobe_in probe_in 0 {0.5*vdd}
Vprobe_out probe_out 0 {0.5*vdd}
Vprobe_vint probe_vint 0 {0.5*vdd}
Iprobe_ib vdd probe_ib 5u
Xprobe_ota vdd 0 probe_in probe_sum probe_out probe_ib gain8_ota
Xprobe_network vdd 0 probe_vint probe_sum probe_out low high gain8_network

* Comparator alone
* A second core with every switch open and the latch low. C2 and Cs hold vdd/2 through
* noiseless 1 Gohm, one of them through the source that measures the preamplifier's gain.
Icomparator vdd comparator_ib 5u
Xcomparator vdd 0 comparator_in comparator_in comparator_ib low high low high low high low high low high latch_alone low comparator_dec core
Vcomparator_in comparator_in 0 {0.5*vdd}
Vcomparator_diff comparator_cs comparator_in dc 0 ac 1
Rcomparator_c2 xcomparator.c2 comparator_in 1G noisy=0
Rcomparator_cs xcomparator.cs comparator_cs 1G noisy=0
Vlatch_alone latch_alone 0 pulse(0 {vdd} 1n 0.2n 0.2n 20n 100n)
Ccomparator_dec comparator_dec 0 5f

* The StrongARM's input pair as the latch rises: drains at vdd, gates at the preamplifier's
* output, the tail on. Only its gm is read.
xstrongarm_set vdd strongarm_gate strongarm_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xstrongarm_rst vdd strongarm_gate strongarm_tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xstrongarm_tail strongarm_tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
Estrongarm_gate strongarm_gate 0 xcomparator.pre_p 0 1

.control
op
let vhold_v = v(vhold)
let vint_v = v(vint)
let vamp_v = v(vamp)
echo "vint_op = $&vint_v"
echo "vamp_op = $&vamp_v"
let strongarm_gm = @m.xstrongarm_set.msky130_fd_pr__nfet_01v8[gm]
let strongarm_id = @m.xstrongarm_set.msky130_fd_pr__nfet_01v8[id]
let preamp_out_v = v(xcomparator.pre_p)
echo "strongarm_gm_s = $&strongarm_gm"
echo "strongarm_id_a = $&strongarm_id"
echo "preamp_out_v = $&preamp_out_v"

* charge gain at 20 kHz, V/C; the summing node's capacitance and the preamplifier's gain there too
ac lin 1 20k 20k
let charge_gain = abs(v(vamp)) * 2 * pi * 20e3
echo "charge_gain_v_per_c = $&charge_gain"
* C1 and Cfb as drawn, each unit a kit MIM capacitor
let c1_f = @c.xprobe_network.xc1a.c1[capacitance] + @c.xprobe_network.xc1b.c1[capacitance]
let c1_f = c1_f + @c.xprobe_network.xc1c.c1[capacitance] + @c.xprobe_network.xc1d.c1[capacitance]
let c1_f = c1_f + @c.xprobe_network.xc1e.c1[capacitance] + @c.xprobe_network.xc1f.c1[capacitance]
let c1_f = c1_f + @c.xprobe_network.xc1g.c1[capacitance] + @c.xprobe_network.xc1h.c1[capacitance]
let cfb_f = @c.xprobe_network.xcfb.c1[capacitance]
echo "c1_f = $&c1_f"
echo "cfb_f = $&cfb_f"
let sum_f = abs(imag(i(Vprobe_sum))) / (2 * pi * 20e3)
let cp_f = sum_f - c1_f - cfb_f
echo "sum_node_f = $&sum_f"
echo "cp_f = $&cp_f"
let preamp_gain = abs(v(xcomparator.pre_n) - v(xcomparator.pre_p)) / abs(v(xcomparator.cs) - v(xcomparator.c2))
echo "preamp_gain = $&preamp_gain"

* amplifying state
noise v(vamp) Itest lin 4000 1k 20meg
setplot noise1
wrdata noise_amplifying.txt onoise_spectrum
setplot noise2
let amplifying_total = onoise_total
echo "amplifying_total_v = $&amplifying_total"

* preamplifier output in the balanced state, over its whole band
noise v(xcomparator.pre_n, xcomparator.pre_p) Vcomparator_diff dec 50 100 10g
setplot noise4
let preamp_total = onoise_total
echo "preamp_total_v = $&preamp_total"

* the StrongARM's integration time: from the latch at vdd/2 to its outputs 0.4 V down, near
* where its PMOS pair turns on and regeneration takes over
tran 2p 8n 0 2p
let half = 0.5 * v(vdd)[0]
let below = v(vdd)[0] - 0.4
meas tran latch_rise when v(latch_alone)=half rise=1
meas tran outputs_down when v(xcomparator.set_b)=below fall=1
let strongarm_time = outputs_down - latch_rise
echo "strongarm_time_s = $&strongarm_time"

* gain stage in reset, integrator amplifying: vamp as before, and the summing node, whose
* sample each release holds
alterparam gain_reset=1
reset
noise v(vamp) Itest dec 50 10 1g
setplot noise6
let reset_total = onoise_total
echo "reset_total_v = $&reset_total"
noise v(sum) Itest dec 50 10 1g
setplot noise7
wrdata noise_reset.txt onoise_spectrum
setplot noise8
let reset_sum_total = onoise_total
echo "reset_sum_total_v = $&reset_sum_total"
.endc
.end
