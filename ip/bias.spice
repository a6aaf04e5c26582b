* Bias distribution: cascode mirrors from iref, vmid and vpre taps

* The block runs from the bench reference current and has no self-biased
* loop, so it needs no start-up circuit.

.subckt bias vdd vss iref vmid vpre ib_int ib_gain ib_core

* iref sink, wide-swing NMOS cascode
* 40 kohm sets 0.2 V between cascode and mirror gates at 5 uA
xrn iref ngate vss sky130_fd_pr__res_high_po w=0.35 l=39.5
* four 1.25 uA units
xmn_cas ngate iref nmid vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn_ref nmid ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* NMOS outputs, one unit each
xmn_pm_cas pgate iref nmid_pm vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_pm nmid_pm ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_fs_cas vpre iref nmid_fs vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_fs nmid_fs ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS master, wide-swing cascode at 1.25 uA
* 160 kohm sets 0.2 V between mirror and cascode gates
xrp pmirror pgate vss sky130_fd_pr__res_high_po w=0.35 l=160
xmp_ref pmid pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_cas pmirror pgate pmid vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* 5 uA outputs, four units each
xmp_int pmid_int pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmp_int_cas ib_int pgate pmid_int vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmp_gain pmid_gain pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmp_gain_cas ib_gain pgate pmid_gain vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmp_core pmid_core pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xmp_core_cas ib_core pgate pmid_core vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* vmid divider, 12 units of 200 kohm
xrm1 vdd vm1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm2 vm1 vm2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm3 vm2 vm3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm4 vm3 vm4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm5 vm4 vm5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm6 vm5 vmid vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm7 vmid vm7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm8 vm7 vm8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm9 vm8 vm9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm10 vm9 vm10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm11 vm10 vm11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrm12 vm11 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* 4 pF
xcm vmid vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* vpre reference divider
* The replica current below flows into this tap and lifts it by about
* 80 mV, so the upper leg has one unit more than the lower one.
xrp1 vdd vp1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp2 vp1 vp2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp3 vp2 vp3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp4 vp3 vp4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp5 vp4 vp5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp6 vp5 vtap vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp7 vtap vp7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp8 vp7 vp8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp9 vp8 vp9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp10 vp9 vp10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp11 vp10 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* 2 pF
xctap vtap vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* vpre follower
* A plain divider would need over 12 uA to recover from a 1 pF kick in
* 1 us, so vpre is a source follower whose gate sits one replica Vgs above
* the tap. Replica and follower run at the same current density and source
* voltage, so vpre lands on the tap.
* 1/8 of a PMOS unit, 0.16 uA
xmp_rep vgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn_rep vgate vgate vtap vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 0.5 pF
xcgate vgate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* eight replica widths at 1.25 uA, short and narrow to keep Cgs small
xmn_fol vdd vgate vpre vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* 2 pF, recovery is faster with less decoupling
xcpre vpre vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.ends bias
