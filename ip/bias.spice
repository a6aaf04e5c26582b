* Bias distribution: cascode mirrors from iref, vmid and vpre taps

* The block runs from the bench reference current and has no self-biased
* loop, so it needs no start-up circuit.

.subckt bias vdd vss iref vmid vmid_held vpre ib_int ib_gain ib_core mr_ref mr_ref_b

* iref sink, wide-swing NMOS cascode
* 40 kohm sets 0.2 V between cascode and mirror gates at 5 uA
xrn iref ngate vss sky130_fd_pr__res_high_po w=0.35 l=39.5
* four 1.25 uA units
xmn_cas ngate iref nmid vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmn_ref nmid ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* NMOS output to the PMOS master
xmn_pm_cas pgate iref nmid_pm vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmn_pm nmid_pm ngate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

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

* vmid divider, 12 units of 15 kohm, 10 uA
* Only the hold capacitor below and the integrator's Cref load the tap, and only while mr_ref
* is high. Whatever they have not settled to when mr_ref falls is the same for C2 and every
* Cs of that master period.
xrm1 vdd vm1 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm2 vm1 vm2 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm3 vm2 vm3 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm4 vm3 vm4 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm5 vm4 vm5 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm6 vm5 vmid vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm7 vmid vm7 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm8 vm7 vm8 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm9 vm8 vm9 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm10 vm9 vm10 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm11 vm10 vm11 vss sky130_fd_pr__res_high_po w=0.35 l=15
xrm12 vm11 vss vss sky130_fd_pr__res_high_po w=0.35 l=15
* 8 pF in two units
xcm1 vmid vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xcm2 vmid vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* Gain-stage reference held through the master period
* The gain stage carries its reference to vamp nine times, so it takes vmid sampled while
* mr_ref is high, as vhold is. A supply move then reaches vamp through the tap only at the
* start of the next period, where C2 and every Cs see it alike.
xnmid vmid_held mr_ref vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpmid vmid_held mr_ref_b vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 4 pF
xchold vmid_held vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* Off pfet whose junctions and overlaps put on vmid_held 1.85 times the charge that S2's pfet
* puts on the gain stage's sum node when vdd moves. At vamp, nine times the first over 4 pF
* cancels the second over Cfb.
xpheld_dummy vmid_held vdd vmid_held vdd sky130_fd_pr__pfet_01v8 w=9.2 l=0.15 nf=1 as=2.668 ad=2.668 ps=18.98 pd=18.98

* vpre reference divider
* The two replicas below draw and return equal currents at the tap, so the
* divider is symmetric and vpre sits near vdd/2.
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
xrp11 vp10 vp11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrp12 vp11 vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* 2 pF
xctap vtap vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* vpre follower
* A plain divider would need over 12 uA to recover from a 1 pF kick in
* 1 us, so vpre is driven by a PMOS source follower whose gate sits one
* replica Vsg below the tap. Replica and follower have their wells tied to
* their sources and run at the same current density, so vpre lands on the
* tap without body effect. Both are lvt because a regular pfet needs about
* 0.9 V of Vsg here and would leave no room below the tap.
xmp_rep vtap vgate vgate vtap sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/8 of an NMOS unit, 0.17 uA
xmn_rep vgate ngate vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 ad=0.363 as=0.363 pd=3.08 ps=3.08
* 0.5 pF
xcgate vgate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* eight replica widths, short and narrow to keep Cgs small
xmp_fol vss vgate vpre vpre sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
* one PMOS unit, 1.25 uA
xmp_fs pmid_fs pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmp_fs_cas vpre pgate pmid_fs vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* vpre pull-up
* The PMOS follower alone can raise vpre only with its 1.25 uA source. After a window
* clipped low, Cs and Cd come back near 0 V and pulled vpre to 0.35 V, which took 2.5 us
* to recover and left Cs short at the next release. An NMOS follower one replica Vgs
* above the tap carries 0.3 uA at rest and tens of uA once vpre falls.
* 0.17 uA to match xmn_rep, uncascoded because vngate sits only 0.2 V below vdd at ss_cold
xmp_nrep vngate pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt for headroom above the tap. Replica and follower see the same body effect.
xmn_nrep vngate vngate vtap vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.5 pF
xcngate vngate vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* two replica widths
xmn_fol vdd vngate vpre vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* 1 pF. The follower sets the recovery time constant, so more decoupling
* only slows it (2 pF took 1.2 us to settle a 0.4 V kick at ss_cold).
xcpre vpre vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends bias
