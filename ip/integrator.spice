* Charge integrator

.subckt integrator_ota vdd vss inp inn out ib

* Bias from ib
* 5 uA diode, L = 4 to match the folding sinks
xnbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xntail vbp ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xptaild vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpncas vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xncasd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 nf=1 as=0.174 ad=0.174 ps=1.78 pd=1.78
xnpcas vbpc ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xpcasd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=4 nf=1 as=0.435 ad=0.435 ps=3.58 pd=3.58

* Tail, 66 uA, no cascode because it has only 0.28 V at ss_cold
xptail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=132 l=1 nf=12 as=22.33 ad=19.14 ps=158.1 pd=135.5

* Input pair, 700 um2 a device for flicker noise, W/L = 1430 for gm/Id near 18
* The bulk is tied to the tail to keep the headroom at ss_cold
xpinp fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.7 nf=40 as=152.2 ad=145 ps=1062 pd=1012
xpinn fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1000 l=0.7 nf=40 as=152.2 ad=145 ps=1062 pd=1012

* Folding sinks, 42 uA each, vdsat 0.17 V at tt
xnfold1 fold1 ib vss vss sky130_fd_pr__nfet_01v8 w=42 l=4 nf=4 as=9.135 ad=6.09 ps=64.74 pd=43.16
xnfold2 fold2 ib vss vss sky130_fd_pr__nfet_01v8 w=42 l=4 nf=4 as=9.135 ad=6.09 ps=64.74 pd=43.16

* Cascodes and mirror load, 9 uA a branch
xncas1 mirror vbnc fold1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xncas2 out vbnc fold2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
* Low-voltage cascode load, standard-Vt top so that its Vsg exceeds the cascode headroom at ff_hot
xpcas1 mirror vbpc top1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xpcas2 out vbpc top2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xptop1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xptop2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
.ends integrator_ota

.subckt integrator_network vdd vss in vint vhold vmid mr mr_b mr_ref mr_ref_b calh calh_b call call_b vcalh vcall

* Feedback, reset switch and load
xcf in vint sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
* S1 is 1.9 kohm at ss_cold (gate 1.7 V, source 0.85 V), so the reset loop keeps 80 degrees
* The half-width dummy on mr_b takes back most of the channel charge S1 dumps on in
xs1 vint mr in vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
xs1dummy in mr_b in vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
* 3 pF load sets the amplifying-state time constant to 0.31 us at tt
xcl1 vint vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl2 vint vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcl3 vint vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* Reference hold
xcref vhold vss sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xnref vhold mr_ref vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpref vhold mr_ref_b vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* Calibration capacitor and its switches
* 25 fF (12.5 um2 at 2 fF/um2)
xccal in cal sky130_fd_pr__cap_mim_m3_1 w=3.39 l=3.39
xncalh cal calh vcalh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpcalh cal calh_b vcalh vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
xncall cal call vcall vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
xpcall cal call_b vcall vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

.ends integrator_network

.subckt integrator vdd vss in vint vmid ib mr mr_b mr_ref mr_ref_b calh calh_b call call_b vcalh vcall
xota vdd vss vhold in vint ib integrator_ota
xnetwork vdd vss in vint vhold vmid mr mr_b mr_ref mr_ref_b calh calh_b call call_b vcalh vcall integrator_network
.ends integrator
