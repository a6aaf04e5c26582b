* Charge integrator

.subckt integrator_ota vdd vss inp inn out ib

* NMOS bias from ib
* Every NMOS mirror from ib has 0.15 V of poly degeneration, scaled to its current, so the
* sinks copy ib through the resistor ratio and their own noise is cut about five times.
* 5 uA, same density as the folding sinks
xnbias ib ib rbias vss sky130_fd_pr__nfet_01v8 w=11.4 l=2 nf=1 as=3.306 ad=3.306 ps=23.38 pd=23.38
xrbias rbias vss vss sky130_fd_pr__res_high_po w=0.35 l=29.1
* 2.5 uA each
xntail vbp ib rtail vss sky130_fd_pr__nfet_01v8 w=5.7 l=2 nf=1 as=1.653 ad=1.653 ps=11.98 pd=11.98
xrtail rtail vss vss sky130_fd_pr__res_high_po w=0.35 l=59.3

* Tail diode and NMOS cascode bias
* Degenerated like the tail (0.11 V), because the bare 5/1 diode's mismatch moved the tail by
* 5% sigma, which a folded branch carries eight times over
xptaild vbp vbp rtaild vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
xrtaild vdd rtaild vss sky130_fd_pr__res_high_po w=0.35 l=45
xpncas vbnc vbp rpncas vdd sky130_fd_pr__pfet_01v8 w=7 l=1 nf=1 as=2.03 ad=2.03 ps=14.58 pd=14.58
xrpncas vdd rpncas vss sky130_fd_pr__res_high_po w=0.35 l=45
* vbnc puts the folding nodes near 0.3 V, so vint stays linear down to vhold - 0.4 V at ss_cold
xncasd vbnc vbnc rncas vss sky130_fd_pr__nfet_01v8 w=0.6 l=4 nf=1 as=0.174 ad=0.174 ps=1.78 pd=1.78
xrncas rncas vss vss sky130_fd_pr__res_high_po w=0.35 l=28

* Tail, 81 uA at tt, 34 times the diode through both the widths and the resistors
* 0.11 V of degeneration is what the tail can spare at ss_cold (0.13 V margin left)
xptail tail vbp rtailp vdd sky130_fd_pr__pfet_01v8 w=240 l=1 nf=16 as=39.15 ad=34.8 ps=275.2 pd=244.6
* 2.85 um is the nearest width the kit draws, with l scaled from 3.02/11.2 to keep the ratio
xrtailp vdd rtailp vss sky130_fd_pr__res_high_po w=2.85 l=10.57

* Input pair, 41 uA a side, 700 um2 a device for flicker noise, gm/Id near 20
* The bulk is tied to the tail to keep the headroom at ss_cold
xpinp fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1400 l=0.5 nf=56 as=210.25 ad=203 ps=1466.82 pd=1416.24
xpinn fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1400 l=0.5 nf=56 as=210.25 ad=203 ps=1466.82 pd=1416.24

* Folding sinks, 52 uA each
* Wide and near weak inversion so that most of their 0.3 V headroom drops on the 2.9 kohm
* degeneration, whose noise is far below that of a plain sink with the same headroom.
xnfold1 fold1 ib sink1 vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 as=20.3 ad=17.4 ps=144.06 pd=123.48
xnfold2 fold2 ib sink2 vss sky130_fd_pr__nfet_01v8 w=120 l=2 nf=12 as=20.3 ad=17.4 ps=144.06 pd=123.48
xrsink1 sink1 vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2
xrsink2 sink2 vss vss sky130_fd_pr__res_high_po w=1.41 l=11.2

* Cascodes, 11 uA a branch
* The branch is the sink less half the tail, so an error in either comes back four times
* larger here. With 46 uA against 52 it came back eight times larger and one mismatch sample
* left 0.4 uA in the branch, with the cascode load in triode.
xncas1 cascode vbnc fold1 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
xncas2 out vbnc fold2 vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
* Small gate area, because rself isolates these gates and their pole must stay well above
* the reset loop's crossover at ss_cold
xpcas1 mirror cascode top1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16
xpcas2 out cascode top2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 as=8.7 ad=5.8 ps=61.74 pd=41.16

* Self-biased cascode mirror load
* The branch current through rself puts the cascode gates 0.14 V below the mirror gates, so
* the split of the mirror's Vsg between the two devices follows the branch current and no
* separate bias can drift apart from it. l = 12.5 shares what is left at ff_hot between the
* tops (76 mV of vds - vdsat) and the cascodes (79 mV) in the DC run.
xrself mirror cascode vss sky130_fd_pr__res_high_po w=0.35 l=12.5
* W/L of 18 for a low Vsg, so the output cascode stays saturated up to vint = 1.2 V at 1.7 V
* and 85 C. l = 1 keeps the mirror node's gate area, and its pole, small.
xptop1 top1 mirror rtop1 vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=3 as=3.48 ad=3.48 ps=25.16 pd=25.16
xptop2 top2 mirror rtop2 vdd sky130_fd_pr__pfet_01v8_lvt w=18 l=1 nf=3 as=3.48 ad=3.48 ps=25.16 pd=25.16
* 70 mV of degeneration; more would cost the output's upper swing at 1.7 V
xrtop1 vdd rtop1 vss sky130_fd_pr__res_high_po w=0.35 l=6
xrtop2 vdd rtop2 vss sky130_fd_pr__res_high_po w=0.35 l=6
.ends integrator_ota

.subckt integrator_network vdd vss in vint vhold vmid mr mr_b mr_ref mr_ref_b calh calh_b call call_b vcalh vcall

* Feedback, reset switch and load
* 0.65 pF: plus and minus 200 fC moves vint 0.35 V from vhold at the low cap corner, where the
* OTA keeps a gain of 600 at 1.7 V and 85 C
xcf in vint sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88
* S1 is 1.9 kohm at ss_cold (gate 1.7 V, source 0.85 V), so the reset loop keeps 65 degrees
* The half-width dummy on mr_b takes back most of the channel charge S1 dumps on in
xs1 vint mr in vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
xs1dummy in mr_b in vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
* 5.5 pF load sets the amplifying-state time constant to 0.28 us at tt and 0.32 us at ff_hot
xcl1 vint vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcl2 vint vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcl3 vint vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcl4 vint vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcl5 vint vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xcl6 vint vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5

* Reference hold
* Cref matches what in sees besides the pair (10 pF sensor and Cf), so the tail and bias noise
* that the pair's gate-to-bulk capacitance couples onto both inputs stays common mode.
* With 2 pF this coupling was most of the integrator noise.
xcref1 vhold vss sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5
xcref2 vhold vss sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5
xcref3 vhold vss sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5
xcref4 vhold vss sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5
xnref vhold mr_ref vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpref vhold mr_ref_b vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Copy of S1's dummy on vhold. Through a data window mr_b sits at vdd, and the dummy's gate
* capacitance carries 0.016 fC per mV of supply into in. This copy puts the same charge on
* vhold, whose Cref matches in, so the OTA sees it as common mode. It turns on with mr_ref_b,
* while S1 still holds the integrator in reset, so its channel charge costs no range.
xrefdummy vhold mr_ref_b vhold vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 as=3.48 ad=3.48 ps=24.58 pd=24.58
* Copy of xpref's drain junction and gate overlap on in, for the same reason. Both of its
* junctions sit on in, so each has half of xpref's drain area and perimeter.
xpindummy in mr_ref_b in vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.29 pd=2.29

* Calibration capacitor and its switches
* 25.06 fF at tt: 11.5 um2 of plate at 2 fF/um2, with about 2.5 fF from the edges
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
