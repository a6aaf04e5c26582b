* Gain-of-eight stage

.subckt gain8_ota vdd vss inp inn out ib

* Bias from ib
* NMOS mirrors from ib carry 0.15 V of poly degeneration, as in the integrator
* 5 uA diode at the folding sinks' density
xnbias ib ib rbias vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xrbias rbias vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1
* 2.5 uA, 5% over half of ib, which keeps the pair's current and the noise estimate
* where they were with the bare tail diode
xntail vbp ib rtail vss sky130_fd_pr__nfet_01v8 w=5.25 l=2 nf=1 as=1.5225 ad=1.5225 ps=11.08 pd=11.08
xrtail rtail vss vss sky130_fd_pr__res_high_po w=0.35 l=56.5

* Tail diode and NMOS cascode bias
* 0.1 V of poly degeneration on the diode and on every copy. The bare 5/1 diode's mismatch
* moved the tail and vbnc together, and at ss_cold it left one NMOS cascode of 24 samples
* with 35 mV of margin.
xptaild vbp vbp rtaild vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xrtaild vdd rtaild vss sky130_fd_pr__res_high_po w=0.35 l=45
* half a diode, 1.3 uA, through two diode resistors in series
xpncas vbnc vbp rpncas vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xrpncas1 vdd rpncas0 vss sky130_fd_pr__res_high_po w=0.35 l=45
xrpncas2 rpncas0 rpncas vss sky130_fd_pr__res_high_po w=0.35 l=45
* 60 mV under the diode lifts the folding nodes to about 0.33 V, so the degenerated sinks
* keep their margin under mismatch (vbnc comes from a small diode)
xncasd vbnc vbnc rncas vss sky130_fd_pr__nfet_01v8 w=0.42 l=7 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xrncas rncas vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xnpcas vbpc ib rpcas vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xrpcas rpcas vss vss sky130_fd_pr__res_high_po w=0.35 l=119.4
* Narrow diode keeps 0.32 V across the top mirror at ss_cold
xpcasd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* Tail, five diode units with their own resistors, 12.5 uA
xptail tail vbp rtailp vdd sky130_fd_pr__pfet_01v8 w=25 l=1 nf=5 as=4.35 ad=4.35 ps=31.74 pd=31.74
xrtailp1 vdd rtailp vss sky130_fd_pr__res_high_po w=0.35 l=45
xrtailp2 vdd rtailp vss sky130_fd_pr__res_high_po w=0.35 l=45
xrtailp3 vdd rtailp vss sky130_fd_pr__res_high_po w=0.35 l=45
xrtailp4 vdd rtailp vss sky130_fd_pr__res_high_po w=0.35 l=45
xrtailp5 vdd rtailp vss sky130_fd_pr__res_high_po w=0.35 l=45

* Input pair, 6.3 uA a side near weak inversion
xpinp fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=8 as=36.25 ad=29 ps=252.9 pd=202.3
xpinn fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 nf=8 as=36.25 ad=29 ps=252.9 pd=202.3

* Folding sinks, 10 uA each, with 15 kohm degeneration for their noise
xnfold1 fold1 ib sink1 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
xnfold2 fold2 ib sink2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
xrsink1 sink1 vss vss sky130_fd_pr__res_high_po w=0.35 l=14.1
xrsink2 sink2 vss vss sky130_fd_pr__res_high_po w=0.35 l=14.1

* Cascodes and mirror load, 3.6 uA a branch
xncas1 mirror vbnc fold1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xncas2 out vbnc fold2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpcas1 mirror vbpc top1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpcas2 out vbpc top2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Wide for a low Vsg, because the mirror node is the NMOS cascode's drain and the std-Vt
* mirror pulled it to 0.45 V at ss_cold
xptop1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58
xptop2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58

* Output clamp
* A window clipped high left vamp at vdd, where the PMOS of the core's held C2 switch has no
* Vgs and leaked 10 nA into C2 at ff_hot. The clamp's diode sits one 0.2 V resistor drop
* below vdd, so the clamp takes the stage's output current about 0.25 V below vdd.
* 1.16 uA into the clamp diode, a quarter of ib through the resistor ratio
xnclamp vclamp ib rnclamp vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xrnclamp rnclamp vss vss sky130_fd_pr__res_high_po w=0.35 l=119.4
xrclamp vdd rclamp vss sky130_fd_pr__res_high_po w=0.35 l=190
xpclampd vclamp vclamp rclamp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* eight diode widths, 9 uA at the clamp level
xpclamp vss vclamp out vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 as=2.32 ad=2.32 ps=19.16 pd=19.16
.ends gain8_ota

.subckt gain8_network vdd vss vint sum vamp gsr gsr_b

* Input capacitor, eight units matched to Cfb
xc1a sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1b sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1c sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1d sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1e sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1f sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1g sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xc1h sum vint sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Feedback capacitor and reset switch
* S2 is a wide TG because its nfet has no overdrive at vmid at ss_cold, and the reset loop needs it below about 10 kohm
xcfb sum vamp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xns2 vamp gsr sum vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xps2 vamp gsr_b sum vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

.ends gain8_network

.subckt gain8 vdd vss vint vamp vmid ib gsr gsr_b
xota vdd vss vmid sum vamp ib gain8_ota
xnetwork vdd vss vint sum vamp gsr gsr_b gain8_network
.ends gain8
