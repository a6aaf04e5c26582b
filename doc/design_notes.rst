Design notes
============

Each note records a design failure met while building the channel, what
caused it and what fixed it. Figures are from the block or channel runs named
in each note, on the schematic unless the note says the core was extracted.
The last section keeps how the benches judge the channel, the planted faults,
the error budget and the records of runs too long for CI.

Integrator
----------

**Too slow with CL = 8 pF.** The lvt pair's gm/Id stops near 18 to 20 in the
kit's model, so 100 uA gave a 0.6 us closed-loop time constant with 8 pF of
load. The first cut cut CL to 3 pF (0.31 us at tt, bench/block/amps_tran.sp);
the noise redesign below settled on 5.5 pF with more current in the pair.

**S1 injection.** At W = 24 um, S1 dumped about 12 fC onto ``in`` when it
opened, a 23 mV step on vint, and 0.025 fC was still settling at the first
release. A half-width dummy on mr_b takes most of it back. The residue at
3.0 us is 0.001 to 0.009 fC over the three corners.

**S1 needs W/L of about 160.** The review's W/L of 40 does not reach 2 kohm
at ss_cold. At 24/0.15 S1 is 1.9 kohm there, from the operating point with
the gate at 1.7 V and the source at 0.85 V.

**Cascode headroom at ff_hot.** With an lvt top mirror, the low-voltage
cascode load went into triode at ff_hot. The top mirror is standard-Vt.

**Noise four times the budget.** The first cut gave 0.72 fC from the noise
bench at tt. The integrator OTA was about 30 nV/rtHz white at its input, and
the pair itself gave less than a tenth of that. The pair's bulk is tied to the
tail, so each gate has about 1.3 pF to the tail, and with 2 pF on vhold
against about 12 pF on ``in`` the tail and bias noise reached the two inputs
unequally and became differential. Cref is 10.7 pF, matching what ``in`` sees
besides the pair, which alone took the quad-weighted term from 0.71 to
0.28 fC. The folding sinks, then 70% of what was left, are wide devices near
weak inversion over poly resistors (120/2 over 2.9 kohm in the integrator,
20/2 over 15 kohm in the gain stage), and the integrator's pair carries 46 uA
a side. The noise bench gives 0.142 fC at tt, 0.141 at ss_cold and 0.159 at
ff_hot (block runs of bench/noise.sp).

**Telescopic OTA dropped.** At ff_hot the lvt pair has only about 0.1 V of
Vsg, so the tail sits 0.1 V above vhold and a telescopic cascode has no room
for vint to rise above vhold. The folded cascode stayed.

**Mirror branch collapsed at ss_cold.** A degenerated standard-Vt top mirror
needed about 1.2 V of Vsg and pulled the mirror node below the NMOS cascode's
headroom, a 25 mV offset. The top mirror was made lvt 16/2 with its resistor
copied into the vbpc diode. The self-biased load below has since replaced the
vbpc diode.

**Sink current 20% high.** The ``ib`` diode ran at a different current
density from the sinks and pushed the top mirror into triode. The diode is
sized at the sinks' density.

**Load capacitor.** With 7 pF the time constant was 0.38 us at ff_hot. CL is
5.5 pF, 0.28 us at tt and 0.32 us at ff_hot.

**Folded branch lost under mismatch.** Seed 9 of the spread run at tt had its
threshold at 2.06 fC against 2.59 to 3.20 fC for the other samples. Each
folded branch carried 6 uA, the difference of a 52 uA sink and a 46 uA half of
the pair. The tail was copied from a bare 5/1 diode at 2.5 uA, whose mismatch
gave the tail a 4.5% sigma, and the branch carries an error in either current
about eight times over. Over the 24 seeds of the margins bench the branch ran
from 0.4 to 9 uA (37% sigma), and seed 9 had 0.42 uA. At that current the
cascode's 1/gm is about 85 kohm (weak inversion, by calculation) against the
folding node's own 27 kohm, so three quarters of the pair's signal current
stayed in the folding node and the OTA's transconductance fell to about a
quarter. The calibration step, 1.5 us before the sample, then came out
short. The low-voltage cascode load went into triode on top of it
(``mirror`` at 1.346 V, ``top1`` at 1.379 V, the same levels as in the
spread run).

The tail is now 81 uA against the same 52 uA sinks, so the branch carries
11 uA and an error in either current comes back only four times larger. The
tail and its diode have 0.11 V of matched poly degeneration, which is what the
tail can spare at ss_cold. The load is a self-biased cascode mirror. A
resistor between the mirror gates and the cascode gates carries the branch
current, so the split of the mirror's Vsg between the two devices follows the
branch current and there is no separate cascode bias to drift away from it.
The top devices run in strong inversion (lvt 12/2), because their Vsg - Vdsat
must cover both devices' Vdsat at ff_hot. The cascodes are lvt 40/0.5, wide
for a low Vdsat and short for a small gate area, since the resistor isolates
their gates and that pole must stay well above the reset loop's crossover at
ss_cold. Over the same 24 seeds the branch now runs from 9.7 to 12.6 uA (6.9%
sigma), and every OTA device keeps at least 50 mV of margin (table below).

**Saturation margins.** The margins bench prints vds - vdsat of every OTA
device, in the device's own polarity, a few microseconds into the threshold
window with the channel in its usual drive. The table gives the smallest
margin of each group in mV as before / after the change above and the gain
stage's fold level below (schematic; margins bench, nominal at each corner and
seed 9 of its 24 samples at tt). Every one of the 24 samples now keeps 53 mV
or more, the least in the gain stage's folding sinks (seed 6).
Note that seed 9 after the change is another draw for most devices, because
the kit draws mismatch in netlist order and the netlist changed. The project
rows ask for 50 mV at every corner and in every sample. That is about two
thermal voltages past the model's vdsat, where the drain current no longer
depends strongly on vds, and it leaves room for the small swing of the
internal nodes.

========================  =========  ===========  =========  ==========
Group                     tt         ss_cold      ff_hot     seed 9, tt
========================  =========  ===========  =========  ==========
Integrator tail           498 / 401  236 / 132    738 / 651  483 / 402
Integrator input pair     794 / 794  1017 / 1010  610 / 617  689 / 801
Integrator folding sinks  108 / 103  87 / 88      121 / 110  216 / 98
Integrator NMOS cascodes  478 / 406  379 / 156    500 / 496  390 / 442
Integrator PMOS cascodes  287 / 306  481 / 379    42 / 108   -33 / 308
Integrator top mirror     87 / 121   58 / 136     90 / 92    350 / 114
Integrator bias devices   464 / 339  263 / 130    302 / 497  455 / 342
Gain stage tail           503 / 500  240 / 238    744 / 741  499 / 503
Gain stage input pair     883 / 812  1096 / 1019  703 / 637  869 / 808
Gain stage folding sinks  9 / 82     -1 / 76      20 / 87    22 / 89
Gain stage NMOS cascodes  323 / 243  148 / 63     497 / 423  303 / 233
Gain stage PMOS cascodes  207 / 207  274 / 274    154 / 154  216 / 197
Gain stage top mirror     310 / 304  252 / 245    361 / 355  299 / 309
Gain stage bias devices   461 / 461  254 / 254    355 / 355  453 / 458
Smallest                  9 / 82     -1 / 63      20 / 87    -33 / 89
========================  =========  ===========  =========  ==========

**Loop gain.** The integrator's low-frequency loop gain is 42.3 dB at tt,
44.8 dB at ss_cold and 39.4 dB at ff_hot (stability bench), against 43.1 dB at
tt before. The OTA's output resistance is set by the folding node, where the
lvt pair (L = 0.5, gm/gds about 26) loads the NMOS cascode. A longer pair or a
gain-boosted NMOS cascode would raise it, at a cost in input capacitance
(noise) or in a settling doublet. Neither was tried.

**Noise after the branch change.** The pair's 41 uA a side against 46 uA
before raised the noise bench's figure at tt from 0.142 to 0.150 fC
(0.148 fC at ss_cold, 0.169 fC at ff_hot), in runs with the schematic core.
With the drawn core extracted, the CI runs give 0.148, 0.148 and 0.167 fC.

**Settling at the top of the range.** With the calibration step at R + 3.0 us
and the sample at R + 4.5 us, the chain had 1.5 us to settle, and what was left
scales with the setting. At the 20 fC setting the threshold moved by 0.586 fC
at tt as the event went from 0 to 3 us after R (leakage deck with its setting
at 20 fC, five-event layout of the old timing, schematic blocks with the
drawn core extracted). A 20 fC step on the integrator with a 2 pF load in
place of the gain stage settles as one pole of 271 ns (bench/block/integrator_step.sp,
and one closed-loop pole at 580 kHz in an AC run). With the gain stage
attached, the response is 34% at 122 ns and 68% at 345 ns, because C1 looks
into a summing node that is a virtual ground only well below the gain stage's
crossover near 1 MHz. Stiffening vbp, vbnc, ib or vhold changed nothing, so
there is no doublet in the integrator to remove. Doubling the gain stage's
bias cut the residue at vamp after 1.5 us from 1.93% to 0.93%, which the
power row cannot pay for. The residue at vamp of that block run is:

========  ======  ======  ======  ======
Corner    1.5 us  2.5 us  3.0 us  3.5 us
========  ======  ======  ======  ======
tt        1.93%   0.10%   0.024%  0.006%
ss_cold   1.19%   0.046%  0.009%  0.002%
ff_hot    3.13%   0.23%   0.066%  0.021%
========  ======  ======  ======  ======

We moved the time to settling instead (see Channel): the sample is now at
R + 6.0 us, so the step has 3.0 us, and the 20 fC event-time shift is
0.005 fC at tt and 0.010 fC at ff_hot. SETTLE is 25 clocks, because 2.5 us
leaves 0.041 fC at ff_hot in the channel, while 2.0 us would leave about
0.13 fC by the block residue.

**Window position at 20 fC.** At the 20 fC setting a master period holds five
windows of 25 fC and 20 fC, the 20 fC calibration charge and 49 fC of sensor
leakage, and vint falls to 0.56 V at tt. The integrator's incremental gain
falls by about 1% near the bottom of its range (block run with a 160 fC
pedestal at ff_hot), so the threshold moves from data window 2 to window 5 by
0.083 fC at tt and 0.152 fC at ff_hot with every event at the same time. The
leakage deck at the 20 fC setting therefore runs a second master period with
every event at 1 us and takes each window against the same window there. It
prints the window part as position_fc. At 1.5 and 3.0 fC the plain spread
over the windows is 0.002 and 0.003 fC at tt and stays the figure.

**Supply paths through the inputs.** S1's dummy on ``in`` has its gate at
vdd through every window, so its 16 fF of gate capacitance put 0.016 fC per
mV of supply into the integrator. A copy on vhold, gated by mr_ref_b, makes
that charge common mode, since Cref matches what ``in`` sees. It turns on
while S1 still holds the integrator in reset, so its channel charge costs no
range. A small PMOS on ``in`` matches the junction of vhold's PMOS switch in
the same way.

**Range lost at 1.7 V and 85 C.** With Cf at 0.5 pF, plus and minus 200 fC
moved vint 0.45 V either side of vhold at the low cap corner (2.25 mV/fC),
from 0.40 to 1.30 V at 1.7 V. A DC sweep of the OTA with the bias block,
vhold at vdd/2, gave an open-loop gain of 56 at vint = 0.40 V and 131 at
1.30 V at ff, 1.7 V and 85 C, against 2287 at 0.85 V (tt at 1.7 V and 85 C:
41 and 145). At the low end the NMOS output cascode left saturation, because
the folding nodes sat at 0.34 V (0.135 V across the sinks' degeneration and
0.1 V of margin on the sinks). At the high end the PMOS cascode did, because
the 12/2 tops needed 0.3 V of Vdsat. The folding nodes had been set for
vhold - 0.4 V at ss_cold, where the charge gain is 1.76 mV/fC and the devices
are cold. A window near either end then read its packet and its own leakage
with less gain than the threshold window, which sampled the calibration
charge near vhold. The held bench (below) on the integrator of 595147f, at
ff, 1.7 V and 85 C, decided 1 of 3 (the 4.5 fC packets at -198.5 and
+199 fC as no hit) with threshold errors of +1.75, +1.69 and +2.28 fC, and
at tt, 1.7 V and 85 C it decided 3 of 3 with +0.78, +0.76 and +0.84 fC.
``make range`` had run only at ss_cold and ff_hot at 1.9 V, the crossings
ran decide with nothing else on the integrator, and the history bench holds
at most about 150 fC, so no bench had looked there. The error budget's line
for this assumed a tenth of the loop gain lost, 0.003 fC.

The low end cannot be had from the OTA alone at 0.5 pF. The stack under vint
is the sinks' degeneration, the sinks and the cascode, each near weak
inversion at 85 C, and the sinks' margin is already what the margins rows
need at ss_cold (88 mV nominal, 74.5 mV in the worst sample). Three changes
were run in DC sweeps of the OTA and in the noise and stability benches at the
three corners:

- the sinks' degeneration cut to 0.09 V with vbnc lowered to match. It gave
  about 60 mV at the low end, not enough for 0.40 V, and the noise at tt rose
  from 0.142 to 0.155 fC through the sinks' own noise.
- top devices of 48/2. The upper swing reached 1.30 V, but four times the
  gate area on the mirror node cut the reset-state phase margin at ss_cold
  from 65.4 to 62.8 degrees.
- Cf of 0.6 and 0.7 pF with tops of W/L 24. 0.6 pF left a gain of about 360
  at the low end at ff, 1.7 V, 85 C. 0.7 pF gave a gain of 850 or more at
  both ends in the DC sweep, with 0.165 fC of noise at tt.

Cf is now 0.65 pF, which puts plus and minus 200 fC within 0.35 V of vhold
(0.50 to 1.20 V at ff, 1.7 V, 85 C), and the tops are lvt 18/1 (W/L 18 with
the gate area of 12/2, so the mirror pole stays where it was). rself is
12.5 um long to share the remaining margin between the tops (76 mV) and the
PMOS cascodes (79 mV) at ff_hot in the DC run. The OTA's gain at the two ends
at ff, 1.7 V, 85 C is then 621 and 1035 against 1866 in the middle, and
``make range`` gives 1.5% less incremental gain from 180 to 200 fC than near
zero there. The held bench decides 3 of 3 at the three corners, at tt and ff
at 1.7 V and 85 C and at the six crossings (records/crossings.txt at
699935f). Its errors there, within 0.09 fC, hold for windows that follow its
own clipped loading windows, not for a charge built up by ordinary packets
(design review G3). The integrator's reset-state phase margin at ss_cold
rose to 67.2 degrees. The price is noise: the gain stage's reset sample and
the comparator reach the input 1.3 times larger, and the noise estimate is
0.159 fC at tt, so the 0.15 fC stretch row is now missed at tt as well as at
ff_hot. The budget's line now takes the gain loss from the
range record (0.138 fC at the worst corner).

**Measuring the threshold in one master period.** A first held bench ran four
master periods with the same two loads and interpolated between the 4.5 fC
and 1.5 fC packets of the same window in two periods. It took 11 min of CPU
at ff, 1.7 V, 85 C, too much for CI, where the five runs must fit beside the
rest. A one-period bench that took each window's gain from Cs's slope under
the 1 nA leakage read the gain 6.7% high even with every packet near vhold
(15.85 against 14.85 mV/fC at tt): the gain stage's release leaves a slow
ramp on vamp, and the floating C2 follows Cs by about 5% through the
preamplifier in data windows. A step measure across the packet on Cs - C2
still read 1 to 2% high. The bench now takes the chain's gain from windows
2 and 3, whose packets differ and whose held charges differ by 9.5 fC, and
scales it in each window by the integrator's own gain from vint's slope,
which has no release ramp and agrees with the packet's step on vint within
0.3%. With 4.5 fC loads in place of the large ones, on the integrator of
595147f, it gives +0.029 to +0.030 fC at tt, where the threshold bench gave
+0.025 fC. Windows 2 and 5
follow clipped windows, so their figures carry that history as well as the
integrator's gain. At ff_hot, where the integrator loses little gain, window
5 reads 0.05 fC below window 2. 0 fC is not judged near the ends, because a
lower integrator gain can only raise the threshold, which the 4.5 fC packets
judge, and 1.5 fC is judged once, at the negative end.

**Time reversals with a 50 ns step limit.** With the held deck's step limit
at 50 ns, 13% less CPU than at 20 ns, its run at ff, 1.7 V, 85 C on the new
integrator printed "time reversal" in the Icarus shim at ten phase edges
from 17.45 to 25.55 us, after the clipped window 1, and signoff took the run
as giving no value. At 20 ns, the limit of the other channel decks, the five
runs were clean, and the figures of the earlier runs at 50 ns were the same
to 0.0003 fC.

Gain stage
----------

**Reset loop at ss_cold.** S2 was a 43 kohm nfet, nearly off at vmid at
ss_cold, and the reset-state margin fell to 58 degrees. S2 is a W = 10 um
transmission gate, which gives 84 degrees there.

**Top mirror in triode at ss_cold.** Fixed with a wider mirror and a narrower
cascode-bias diode.

**Folding sinks at the edge of saturation.** The margins bench found the gain
stage's degenerated sinks 9 mV into saturation at tt and 1 mV into triode at
ss_cold, with their drains about 0.25 V above ground. 75 mV of poly under the
cascode-bias diode lifts the folding nodes to about 0.32 V, so the sinks keep
76 mV or more at every corner.

**Folded branch under mismatch.** The margins bench with 24 seeds found the
gain stage's NMOS cascode at 35 mV at ss_cold (seed 22, 9 of the 24 samples
under 50 mV) and its folding sinks at 52 mV at tt and 58 mV at ff_hot (seed 5).
The tail and the NMOS cascode bias were both copied from a bare 5/1 diode, so
the diode's mismatch moved the tail and vbnc together, and the tail ran from
10.3 to 13.9 uA at ss_cold. The standard-Vt 4/1 top mirror also needed 1.25 V
of Vsg there, which left the cascode 0.14 V of Vds. We put 0.1 V of matched
poly under the tail diode, the vbnc copy and the tail (five diode units, each
with its own resistor), and widened the top mirror to 16/1. The tail diode is
5% over half of ib, which keeps the pair's current and the noise estimate
where they were. On the branch that held vmid, before this change, the tt row
itself failed at 42.7 mV (seed 17, a folding sink), because the added devices
moved every seed's draw onto a fragile part of the same branch. The smallest
margin over 24 seeds was 89.6 mV at tt, 73.7 mV at ss_cold and 84.9 mV at
ff_hot on the gain stage's own branch, and is 90.4, 72.4 and 85.1 mV on the
merged channel (margins bench in the CI run of ed82c6f, schematic blocks,
drawn core extracted).

**Output at the rail after a window clipped high.** At ff_hot a +100 fC event
left vamp at vdd for about 1.5 us. The PMOS of the core's held C2 switch then
had no Vgs and leaked about 10 nA into C2, which rose 12.6 mV, and the next
window moved by -0.77 fC (history bench). With the sample moved to R + 6.0 us
vamp sat at the rail for 5.2 us and the decide bench missed its 4.5 fC window
at ff_hot. A PMOS clamp whose diode sits one 0.2 V resistor drop below vdd
now takes the stage's output current at 1.56 V (tt) and 1.67 V (ff_hot), and
C2 stays flat. At the 20 fC setting vamp reaches at most 1.37 V in the top
bench, below the clamp's knee, which still decides 2 of 2 at every corner,
though the clamp's weak-inversion tail already lowers the gain there at
ff_hot (next note). The clamp's replica costs 1.2 uA.

**The clamp's tail at ff_hot.** The clamp conducts in weak inversion well
below its knee, and at 85 C its conductance near 1.5 V lowers the gain
stage's loop gain. In the leakage deck at the 20 fC setting at ff_hot the
charge gain between the 25 fC and 20 fC windows (vamp 1.49 and 1.42 V) reads
13.24 mV/fC with the clamp and 16.49 mV/fC with it taken out of a copy of the
netlist, and C2 at the threshold level sits 4.4 mV lower with it (signoff sim
of the leakage bench at ff_hot, setting_fc = 20, both runs on 2026-12-22).
C2 and Cs at the same level are compressed alike, so the threshold moves
little (error at 20 fC 0.085 fC with the clamp, 0.071 fC without), and the top
bench decides 0.95 and 1.05 of the threshold right. The gain above the 20 fC
threshold at ff_hot is nevertheless lower than the datasheet's charge gain.
A knee closer to vdd would bring back C2's leakage after a high clip, so the
clamp stays as it is for now, and a sharper clamp is open.

**Reset noise in the noise estimate.** The estimate first read the gain
stage's reset noise at vamp, carried it by C1/Cfb and added the two windows'
resets as independent down to 10 Hz. The noise that a release leaves is what
the summing node holds, together with S2's kT/C, and it reaches vamp through
(C1 + Cp)/Cfb, where Cp is the summing node's own 125 to 137 fF (OTA2's gate,
S2's junctions and wiring, from a 20 kHz drive of the node in a copy of the
stage). Two releases 8 to 40 us apart also cancel what is slower than their
separation. bench/noise_estimate.py now reads the reset state at the summing
node and weights it by the difference of the two releases, as the amplifying
term is weighted, and it adds the comparator's own noise (the preamplifier's
output noise over its band referred by its gain of about 8, and the StrongARM
pair's 4kT/(gm T) referred by the same gain). The reset term fell from 0.070
to 0.055 fC at tt and from 0.101 to 0.051 fC at ss_cold, and the comparator
adds 0.011 to 0.015 fC. The totals are 0.142, 0.120 and 0.166 fC at tt,
ss_cold and ff_hot (noise bench at adaf94c before the core was redrawn, and
the CI run of 1b5fdb9 after it, schematic blocks, drawn core extracted). At
ff_hot the amplifiers' noise through the quad difference (0.154 fC) is nearly
all of it, so the stretch row stays open there and circuit effort belongs in
the integrator's input pair and the gain stage, not in the resets.

Core
----

**Hysteresis from the SR latch.** A NAND latch wired straight onto the
StrongARM outputs made decisions at plus or minus 0.5 mV repeat the previous
result, because the latch's input capacitance depends on its state. Each
StrongARM output now drives one identical inverter, and those drive a NOR
latch.

**Standard-Vt switches too slow at ss_cold.** They were 1.3 Mohm at vdd/2,
which left Cs 2.5 mV short at the sample. Each TG has an lvt NMOS.

**Leaky lvt PMOS.** An lvt PMOS leaked 0.9 nA into the held C2 when vamp
clipped at 1.65 V at ff_hot and moved C2 by 1.5 mV. The PMOS of each TG is
standard-Vt, about 4 pA in the same case.

**C2 coupled to Cd in the drawn array.** The first layout had nothing between
the Cd row and its C2 and Cs neighbours, and the Cd strap crossed C2's lines,
which gave 3.8 fF from C2 to Cd (extracted). Cd moves from vpre to the data
level after C2 is held, so with C2 at vdd/2 + 0.4 V the held C2 rose by 1.5 to
2 mV at ff_hot (levels 1.5 mV apart were misread, 2 mV apart were not) and
core_decide got 3 of 4 there (core bench, extracted).
Grounded met4 now fills the gaps around the Cd row and flanks the channel lines
beside it, which brings C2 to Cd down to 0.67 fF, and all four decisions are
right at every corner even with levels 0.5 mV apart. Cs's coupling to Cd does
no harm, because Cs and Cd are sampled together.

**Comparator wiring not a mirror.** The first drawing mirrored the devices
but not their wires. In the extracted core latch coupled 0.713 fF into pre_n
and 0.378 fF into pre_p, set_b and rst_b ran on separate tracks (1.208 fF from
set_b to xset against 0.974 fF from rst_b to xrst), c2 coupled 0.761 fF to
pre_n where cs coupled 0.182 fF to pre_p, and Cd's met5 strap crossed two C2
lines (0.673 fF from C2 to Cd, 0.370 fF from Cs to Cd). With C2 and Cs held,
the StrongARM decides within about 100 ps of the strobe while pre_p and pre_n
are 80 kohm nodes, so any charge the strobe couples onto them is still there
at the decision. In copies of the extracted netlist at ff_hot, making only
latch's couplings equal moved the flip point to -3.66 mV, and making only
those of set_b, rst_b, xset and xrst equal moved it to +2.38 mV, so two parts
of about 3 mV had cancelled by accident. The flip-point bench
(bench/core_flip.sp) gave -0.012, +0.247 and -0.427 mV at tt, ss_cold and
ff_hot on that drawing. Roughly, 1 fF of latch coupling into one preamplifier
output is worth 10 mV, 1 fF of extra load on set_b or rst_b 3 mV and 1 fF on
pre_p or pre_n 0.6 mV.
The right half is now the mirror of the left, wires included: the
cross-coupled input quad with c2 and cs each reaching its far device through
its own drop, the loads in the order N N P P P P N N P P N N N N P P with
mirrored series joints, the tail pair with the ib track running on to the
mirror of the bias diode, the StrongARM with its tail as two halves, latch
down two trunks at plus and minus 12 um, and the SR latch with the dec buffer
on the axis. Cd moved to the array's top row, above every C2 and Cs line, with
a vss shield under it (C2 to Cd 0.051 fF, Cs to Cd 0.029 fF). The flip point
is +0.042, +0.022 and +0.071 mV (``signoff run signoff/donqs_core.toml`` at
e605c60, extracted). Three drawings on the way came closer to zero only
through imbalances that cancelled, and the symmetric one was kept. The first
common-centroid cut put latch on the load channel's track beside the
StrongARM, where it shielded the two joints that cross the axis unequally
(0.16 against 0.05 fF to latch), and the flip point went to +0.16 to
+0.36 mV. That cut also failed DRC on a met3 notch between each output's pin
and its trunk via. latch now runs one track higher, a vdd track keeps it off
the crossing joints, and the notch is filled.

What is not mirrored: set_b and rst_b must each cross the axis once, which no
mirror can draw, so each crossing has a met4 riser on its own side and a met2
riser on the far side. The residue (pre_n to rst_b 0.700 against pre_p to
set_b 0.673 fF, rst_b to stail 0.121 against set_b to stail 0.095 fF) is most
of the remaining flip point: balanced by hand in the ff_hot netlist it went
from +0.071 to +0.027 mV. The C2 bus sits above the Cs bus, q and q_b are on
stacked tracks, and Cd's precharge shares pres with Cs, so pres runs past C2's
switches (c2 to pres 1.989 fF, cs to pre2 0.003 fF). pres is at the same level
when C2 is sampled and at every decision, so that coupling is reversible and
the flip-point bench, which holds C2 and Cs, does not see it.

**The decision and the time step.** On the core alone, ngspice's own step
control moved the StrongARM's flip point by 0.32 mV at tt and 0.87 mV at
ss_cold against a run with reltol 1e-6 and 0.02 ns steps, and gave no
decision at all at ff_hot. reltol 1e-5 over a whole channel trial costs nine
times the CPU, reltol 1e-4 2.2 times, and ngspice does not take a new
tolerance in the middle of a run. Breakpoints every 0.03 ns from 0.5 to 4.5 ns
after the clock edge of each judged latch hold the core within 0.012 mV of the
reference for about 1 s a decision. In the channel the latch comes through
the phase drivers, whose edges already shorten the step, and the old settings
were within 0.023 mV at tt and 0.026 mV at ff_hot. The threshold searches,
decide, top and startup decks set the breakpoints (``--at strobe_steps=0``
turns them off), and each deck stops if a judged latch missed them.
``make decisions`` (records/decisions.txt) runs the threshold rows and eight
spread seeds both ways: the rows are unchanged and one seed of eight moved by
0.028 fC, about half the search's bracket.

**Phases through the drivers in the core's decks.** bench/core.sp,
bench/block/core_tran.sp and bench/model/core.sp drive every phase and its
complement through the drivers' pairs of ip/drivers.spice, from ideal inputs
with 1 ns edges, and place only the six pairs the core uses. They take steps
of up to 20 ns, and a pulse source at each strobe forces a time point at least
every 20 ps from 0.2 ns before the latch edge to 3.8 ns after it. The flip
point at tt was 0.1328 mV with steps of 1, 5 and 20 ns. Time points built in
the control section collapsed, because ``$&`` prints five significant digits,
and a PWL with ``r=`` sets no breakpoints after its first period.

**vamp must outlast the sample.** With real drivers the sampling switches
open a driver delay after the sample edge. The model deck's vamp levels ended
exactly at that edge, so Cs followed part of the fall, the held share dropped
from 0.939 to 0.854 and the model's gain from 14.83 to 13.51 mV/fC (model
bench, tt). The levels now last until the next slot's reset.

**Comparator offset from 50 seeds.** core_tran's flip-point search under
mismatch (``make comparator-offset``, records/comparator_offset.txt at
c3c85bf) gives the extracted core's flip point a sigma of 2.49 mV at vamp at
tt (95% interval 2.08 to 3.10 mV), 0.158 fC at the channel's gain, 1.86 mV at
ss_cold and 3.38 mV at ff_hot. The spread run's comparator part (0.127 fC)
lies just under that interval. The error budget now takes 2.49 mV. Seed 45 is
the largest at every corner (-8.57 mV at tt, -11.7 mV at ff_hot). The
schematic core gives 1.47 mV on its own draws. The difference is beyond
chance at 50 samples and its cause is not found. Injection mismatch between
the sthr and ssig switches adds about 0.06 mV. On seeds 1 to 12 the real
pairs raise the sigma by about 15% over ideal complements on the same draws.
A first run of the record searched from plus and minus 8 mV and lost seed 45
at tt and ff_hot and seed 16 at ff_hot, so the search now starts at plus and
minus 16 mV.

Channel
-------

**A low mismatch outlier.** In the spread run at tt, sample 9 (seed 9) had
its threshold at 2.06 fC against 2.59 to 3.20 fC for the other 23, with the
analog difference V(Cs) - V(C2) alone putting the crossing at 2.11 fC. In
that sample the integrator's output moved 1.4 mV less in the threshold window
than in data window 1 for the same charge, and the calibration step 1.5 us
before the sample came out about 15% short. The cause was a starved folded
branch in the integrator (see Integrator). After the fix the spread run gives
a sigma of 0.131 fC over the same 24 seeds, from 2.73 to 3.27 fC, and the
charge gain runs from 14.91 to 15.00 mV/fC (schematic core with its
estimated wire loads, ``signoff sim signoff/donqs.toml spread --corner tt``).
With the drawn core extracted and the step programmed on vcall, the CI run of
commit 15ad5d4 gives 0.103 fC, from 2.73 to 3.14 fC. Note that a seed is a
different draw once the netlist changes, so the two runs do not compare
sample by sample.

**What the spread is made of.** Each sample's first trial gives its analog
crossing, 3.0 fC less V(Cs) - V(C2) over the charge gain. Over the 24 samples
the crossing has a sigma of 0.011 fC and the rest, between the crossing and
the decided threshold, has 0.127 fC (0.014 and 0.102 fC in the CI run with the
drawn core). The analog chain agrees with the error budget's analog terms
(0.012 fC), and nearly all of the spread is the comparator. Its offset in the
channel (1.5 to 1.9 mV in the CI runs) was larger than the 1.11 mV that the
core's block bench gave over 10 seeds of an older netlist. 50 seeds of the
same bench on the present drawing settle it (next note).

**Five data windows.** The settling time had to come from the window. At six
data windows the rule 12 + 7 x (reset_len + sample + 2) <= 500 left four
clocks a slot, and reset_len 18 also puts the first release 2.0 us after S1
opens. A clamped gain stage with a shorter reset would keep six windows but
needed a new recovery to be proven, so the reset values are now five data
windows with the sample at R + 6.0 us, 492 clocks (49.2 us) a master period.
The event window is still R to R + 3.0 us. Every deck and script takes the
timing from bench/stimulus.spice (bench/timing.py reads it for Python), and
the decide deck now judges its 0 fC window after +100 fC, its 4.5 fC window
after -100 fC and its 1.5 fC window after the 4.5 fC one.

**Charge gain at 20 fC.** The leakage deck at 20 fC first read 12.9 mV/fC
against 14.8 mV/fC at 3.0 fC. The gain came from a 1 fC lever between two
windows, and the gain drift from window to window (see Integrator) is twenty
times larger at 20 fC. With a lever of a quarter of the setting the deck
reads 14.60 mV/fC at tt, the top bench gives 14.6 mV/fC from its 0.95 and
1.05 windows, and the block run's gain is flat within 0.1% from 3 to 20 fC.

**Supply cases.** The supply bench runs two master periods and the third
period's threshold window and first data window. A 10 mV pulse sits in data
window 3 of the first period, from R + 1.5 us to 0.2 us before the sample,
and a lasting 10 mV step at R + 1.5 us of window 5 of the second. Each judged
window is taken against window 1 of its own period, which has the same event
time, and the window after a threshold window against window 1 of the period
before, since window position alone moves a 3.0 fC threshold by about
0.003 fC. A first version judged each window against the same window of an
undisturbed first period, with the pulse and the step in the same second
period, so the pulse could not be judged in window 5 or in the next threshold
window. The window after a pulse still moves by up to 0.055 fC (ss_cold),
because vpre takes about a microsecond to recover from the supply move and
the gain stage absorbs only part of the Cs and Cd dump by R. Windows 5 and
the next threshold are back within 0.002 fC.

Model
-----

The model (model/donqs_channel.sv) is the channel written as its equations,
around the real sequencer, so its phases, the reset synchroniser's two clocks
of latency included, are the sequencer's own. The charge held on Cf drives vint through two first
order parts, a fast one and a slow tail, because a single time constant did
not fit the integrator's step response. The gain stage follows vint through
one more pole, and C2, Cs and Cd follow vamp while their switches are closed.
bench/model.py takes every parameter from block runs at the corner:
bench/model/amps.sp (integrator, gain stage and bias, with the core and the
phase drivers as their loads, one 5 fC event at R + 1.0 us and two runs of
plus and minus 1000 fC for the rails), bench/model/core.sp (the core alone,
one master period for the droop of the held C2 and a flip point search in
data window 1) and the lone Ccal in an AC run.

The model bench then searches the model's threshold at the 3.0 fC setting
to 0.01 fC and runs the transistor search of the threshold bench at the same
corner. The table gives both, from ``signoff sim signoff/donqs.toml model
--corner CORNER`` on commits e8efeb9 to 7816fb4, which differ only in the
records, their script and tests (the transistor side with the drawn core
extracted and the other blocks as schematics). The model's threshold lies
below the setting mostly because the calibration step has only 1.5 us to
settle.

=========  ===============  ====================  ==========  ==========
Corner     Model, fC        Transistors, fC       Difference  CPU
=========  ===============  ====================  ==========  ==========
tt         2.916            2.955                 0.040 fC    10.2 min
ss_cold    2.955            2.940                 0.016 fC    7.9 min
ff_hot     2.879            2.934                 0.055 fC    8.1 min
=========  ===============  ====================  ==========  ==========

The CPU times were taken with two or three other simulations sharing the
machine, and nearly all of each is the transistor search.

The planted fault tests/faults/cal_switch_no_pmos.patch leaves the switch to
vcalh as a lone NMOS. Applied to a copy of the tree, it moved the transistor
threshold at tt to 0.801 fC while the model stayed at 2.916 fC, so the bench
printed threshold_diff_fc = 2.11 and the row failed on the figure itself.
The search found a threshold, so the bench did not fail. In the CI run of
5379c06 signoff ran the fault at every corner: 2.11 fC at tt and 2.70 fC at
ss_cold (transistor threshold 0.26 fC), but only 0.053 fC at ff_hot, where
the NMOS alone, with its low threshold and a 1.9 V gate, still passes the
1.25 V step. The row catches the fault at two corners of three.

Four make targets run the model for what is too long on transistors, each
with its parameters from its own block runs at the corner (records/model_*.txt).
``make model-transfer`` gives the model's threshold from 1.5 to 20 fC. It
stayed 1.3% to 5% below Ccal x step (0.4 to 0.6 fC at the 20 fC setting)
while the calibration step had 1.5 us to settle, and is now within 0.017 fC
of it (record of 51e2493, with the fitted calibration charge). ``make model-range`` holds the model's straight
integrator against records/range.txt and differs by at most 0.21 fC at
ss_cold and 0.44 fC at ff_hot, where the transistors bend at plus and minus
200 fC. ``make model-train`` runs 30600 data windows of Poisson packets at 1,
10 and 100 kHz at tt, and finds no wrong decision in an undisturbed window
whose charge lies more than 0.2 fC from the threshold. About 60% of the
packets land outside the accepted intervals. ``make model-noise`` gives error
rates 0.5 fC from the threshold of 3.3e-4 at tt and ss_cold and 2.0e-3 at
ff_hot, with the noise bench's estimate as a Gaussian at each decision.

**One time constant does not fit the integrator.** Fitted to the whole
step response of the amps run at tt, a single pole (266 ns) puts the chain's
output 0.42% high 1.5 us after the step and 0.44% low at 3.45 us. The
calibration step has 1.5 us to settle and an event at R + 1.0 us has 3.5 us,
so that would move the model's 3.0 fC threshold by about 0.026 fC. With a
fast part (171 ns, half the step) and a slow tail (384 ns), the chain stays
within 0.07% at both instants.

**Icarus has no associative array.** The first parameter reader kept the
values in an array indexed by name, which Icarus 13 does not elaborate. It
keeps two queues, names and values, instead.

**Rails not reached.** With 500 fC the integrator moved 694 mV of its linear
992 mV, which the bench did not accept as a rail. The rail runs use plus and
minus 1000 fC, and a rail is taken only where the output goes the linear
move's way, at least 0.2 V, and stops short of 80% of it.

**The core misread at ff_hot.** With ngspice's default tolerances the
StrongARM resolved to reset in data window 1 for both plus and minus 8 mV,
with 50 mV between the preamplifier outputs, so no flip point was found.
The core run takes core_tran's tolerances (reltol 1e-5), and then decides
right at every corner. At tt the default tolerances had also moved the flip
point by 0.33 mV (+0.117 against -0.211 mV). The amps run gives the same
parameters to five digits with either tolerance, so it keeps the default.

**Charge gain 6% above the transistors'.** The model's V(Cs) - V(C2) gave
15.82 mV/fC at tt against 14.82 mV/fC in the channel (model bench, tt). The
preamplifier's gates couple part of each Cs step into the floating C2, so the
held difference is 0.939 of the sampled one (core run at tt). The model
scales its difference by that share, core_hold_gain, which leaves its
decisions as they were.

**The model was blind to the calibration switches.** The amps run held cal
high with vcalh equal to vcall, and the model added an ideal Ccal x step.
With cal_switch_no_pmos applied, the amps run at tt gave the same parameters
to the fourth digit, so the model row caught that fault only because the
model could not see it. The amps run now steps cal through the integrator's
own switches and drivers at the 3 fC setting's step (0.1197 V at tt) and the
20 fC setting's 0.8 V, with vcalh at 1.25 V. The charge each step delivers by
the sample is found by comparing vint's move with a 5 fC event's move at the
same delay after its edge, so the integrator's settling cancels. The slope
through zero is the model's cal_charge_ff (25.068 fF at tt against Ccal
25.063 fF, 29.471 against 29.465 at ss_cold, 21.127 against 21.125 at
ff_hot), and Ccal stays as the reference. The core's run now takes vpre and
ib_core from the bias block, which left the flip point where it was at the
search's 0.016 mV. The model row moved from 0.0285, 0.0438 and 0.0271 fC
to 0.0282, 0.0435 and 0.0269 fC (tt, ss_cold, ff_hot, ``signoff sim`` of the model bench
before the merge of this work), and the transfer record (commit 51e2493) now puts the model within
0.017 fC of Ccal x step from 1.5 to 20 fC. Most of that change from the
earlier record is the comparator's offset since the core was redrawn.

**The first stepped runs drifted apart before the step.** The event runs
first raised cal before S1 opened, as in a data window. With the fault
applied, the lone NMOS was still pulling Ccal's plate up after the release,
so the zero run stood 0.09 fC from the calibration run before its step (tt),
and the bench refused the run. The event runs keep cal low, so each
calibration run is the zero run up to its edge.

**The calibration fault is judged where it is cheap.** With the fault, the
delivered charge is not proportional to the step (1.82 fC at 0.1197 V and
18.79 fC at 0.8 V at tt), and the plate keeps creeping toward vcalh through
the data windows, so the model row still disagrees with the transistors at
tt and ss_cold (1.39 and 1.69 fC). The fault is now aimed at the cal_charge
row, a calibration bench of about 10 s a corner that compares the charge
delivered at the 0.8 V step with Ccal x step: -1.228 fC at tt and -8.147 fC
at ss_cold. At ff_hot the lone NMOS brings the plate to vcalh before the
sample (-0.00002 fC) and the channel's threshold is 3.0221 fC with and
without the fault, so no row can catch it there. The fault run no longer
repeats the whole model bench, which took about 6 minutes at the end of the
CI run.

**The model has no gain loss near its rails.** Its integrator is a straight
line of the block run's gain, clipped at the rails of the large-packet runs,
so it cannot show the range lost at ff, 1.7 V and 85 C, and no model run was
made at that condition. With Cf at 0.65 pF the
block runs give the model its new gain, and the model row holds (0.033,
0.060 and 0.021 fC in the CI run of 4967aad). The range near its ends is
judged on transistors only, by the held bench.

Bias and drivers
----------------

**vpre from a plain divider.** Recovering from a 1 pF, 0.4 V kick to 0.1 mV in
1 us needs more than 12 uA of divider current. vpre is a source follower whose
gate sits one replica Vgs above a high-impedance tap, with lvt PMOS follower
and replica in wells tied to their sources.

**cal skew.** The long-L delay inverter loaded calh and call with 21 fF and
gave 140 ps of skew. A minimum-size sense inverter comes first.

**vmid drift broke the cancellation.** vmid is the gain stage's reference, and
the gain stage carries it to vamp times nine. With 4 pF on a 600 kohm tap its
time constant was 2.4 us, so a kick early in the master period was still
drifting through the threshold window (-1.9 mV) and much less through data
window 1 (-0.2 mV). The 3.0 fC threshold came out at 2.02 fC (threshold
bench, tt). vmid has 12 pF of decoupling, and the benches start the analog
chain in its reset state (see Benches); vmid then stays within 0.1 mV. The
start-up bench still missed its first window with the 600 kohm tap, whose
time constant with 12 pF is 7.2 us by calculation. The divider is now 12
units of 15 kohm (10 uA, a 45 kohm tap), and the start-up bench passed at
tt with rst_n released 1 us after the ramp, until the noise redesign slowed
the start-up again (next note).

**Slow start of the bias.** With rst_n released 1 us after the supply ramp,
the integrator was still coming up when S1 opened (``in`` at 0.56 V against
vhold at 0.83 V), and vint ran to the rail for the whole first period. The
vpre follower needs about 5 us to reach its level from zero. While rst_n is
low the sequencer holds S1, mr_ref and the gain stage in reset, so the
datasheet asks for rst_n to stay low for 9 us after vdd and iref reach their
levels, and the start-up bench releases it there.

**Supply through vmid.** The gain stage took its reference straight from the
vdd/2 divider, so any supply move after R reached vamp nine times over, as
half its size: a 1 mV pulse inside a data window moved that window's
threshold by 0.29 fC at tt (supply bench with a 1 mV pulse, before the
change). vmid is now sampled onto its own 4 pF (vmid_held) while mr_ref is
high, as vhold is, so within a master period the gain stage's reference is
fixed, and a supply change reaches it only at the next period, where C2 and
every Cs see it alike. The hold's kT/C is the same for C2 and every Cs of a
period. Over a period at ff_hot vmid_held drifts by 66 uV, about 0.004 fC.
One unit moved from the tap to the hold, so the area is unchanged. An off
PMOS on vmid_held cancels at vamp the well coupling of S2's PMOS onto the
summing node. We tried halving the divider's current, since the tap is loaded
only while mr_ref is high, but at ss_cold the held nodes then came up 16 mV
low after a cold start, so it stays at 10 uA. The supply paths, in fC of
threshold per mV of supply at 20 kHz at tt, are (bench/block/supply_paths.sp):

=====================  ======  ======
Path                   Before  After
=====================  ======  ======
bias block (vmid)      0.286   0.0013
phase levels           0.0158  0.0001
OTA1                   0.0042  0.0042
networks (PMOS wells)  0.0018  0.0010
OTA2                   0.0002  0.0002
=====================  ======  ======

What is left is mostly OTA1's rejection, through its PMOS mirror load, whose
diode side follows vdd while the output does not.

**vpre after a window clipped low.** A -100 fC event at R + 3.0 us moved the
next window's Cs - C2 by +0.395 fC at tt, +0.737 fC at ss_cold and +0.181 fC at
ff_hot (history bench on the channel before the change). vamp clipped near
0.06 V, so Cs and Cd held that level, and when the precharge connected them
they pulled vpre to 0.345 V, which the PMOS follower could raise only with
its 1.25 uA source. When the precharge opened, vpre was still 9 mV low, and
the larger step when Cs met vamp was not settled by the gain stage's reset
loop at R, which left vamp 5.6 mV high at the sample. An NMOS follower whose
gate sits one replica Vgs above the tap now carries 0.3 uA at rest and tens
of microamps once vpre falls. Its replica returns to the tap what the PMOS
replica draws, so the divider is symmetric and vpre sits at 0.908 V at tt.
The shift is now -0.008, -0.001 and -0.019 fC.

Sequencer
---------

The sequencer counts the phases of every master period from clk and takes the
window timing from a small register file. Firmware writes go into a staged
copy, are checked there, and are taken over on the last clock of the master
period, so the threshold window and the data windows of one period always run
with the same timing. A read returns the staged value, which is what the next
period will use. Only the reset values are simulated on transistors. Every
other setting is checked against the model in the logic bench.

.. list-table::
   :header-rows: 1
   :widths: 6 12 8 14 40

   * - Address
     - Name
     - Reset
     - Legal
     - A write
   * - 0
     - windows
     - 6
     - 1 to 6
     - sets the number of data windows from the next master period
   * - 1
     - sample
     - 45
     - 25 to 120
     - sets release to sample, in clocks, in every window
   * - 2
     - cal_step
     - 30
     - 10 to 105
     - sets release to calibration step in the threshold window, in clocks
   * - 3
     - reset_len
     - 18
     - 18 to 100
     - sets the gain stage's reset before every release, in clocks
   * - 4
     - control
     - 1
     - 0 or 1
     - bit 0 enables the calibration step (cal stays low when it is 0)
   * - 5
     - hits
     - 0
     - 0
     - clears the hit counter at once; a read gives the count
   * - 6, 7
     -
     - 0
     - none
     - refused; a read gives 0

A window's pitch is reset_len + sample + 2 clocks and the master period is
12 + (windows + 1) x (reset_len + sample + 2) clocks. At the reset values
that is 12 + 7 x 65 = 467 clocks (46.7 us), and a seventh data window would
need 532. A write is refused when its value is outside the range above, or
when, together with the other staged registers, it would put the calibration
step less than 15 clocks (1.5 us) before the sample or the master period over
500 clocks (50 us). refused then goes high and stays high until the next
accepted write, and the staged copy keeps its value. Because each write is
checked against the staged copy, a change that passes through an illegal
combination must be written in a legal order. Going from 3 windows with
sample 60 and reset_len 30 back to 6 windows, for example, needs sample and
reset_len written before windows.

The ranges come from the sequence. The first release must come at least
2.0 us after S1 opens. S1 opens 10 clocks into the period and the first
release comes at 12 + reset_len, so reset_len starts at 18, which is also the
1.8 us that the gain stage needs after a clipped window. Events are accepted
from R to the calibration step's time, so cal_step starts at 10 clocks to keep
at least 1.0 us of acceptance, and the sample comes at least 15 clocks after
it so that the latest event and the calibration step have settled. The upper
ends keep reset_len + sample + 1 inside the 8-bit window counter.

rst_n is asynchronous and returns every register, the staged copy and the hit
counter included, to its reset value. While it is low, mr, mr_ref, gsr, pre2
and pres are high, and cal, sthr, ssig, sdum, latch, hit and valid are low.
The first master period starts on the first rising clock edge after its
release. The hit counter counts the data windows that ended in a hit since its
last clear and stops at 255. A clear acts at once, not at the next period,
and a hit decided in the same clock counts as the first one after it.

The clock must run. A held clock stops every phase where it is, and the phases
resume in order on the next edge with every count unchanged, so the stretched
master period still has 467 clocks but lasts longer. The stretched window
integrates more leakage than the threshold window, so its decision is not
claimed to be right. The next master period decides correctly again.

**Checks.** The logic bench (tb/logic_tb.sv around the model) compares every
phase output and valid with the sequence, clock by clock, from the register
values that the testbench expects in force, and checks the sequence table's
times in ns at the reset values, the master period, every decision against
events well above and below the 3.0 fC threshold, hit against the model's dec
and the sign of V(Cs) - V(C2), the hit counter with its clear and saturation,
a write in the middle of a master period, fourteen refused writes (values
out of range, combinations, unknown addresses), rst_n held low for 1.5 us in a data window, and the clock
held high for 2 us ten clocks after R of data window 2. The reset test
(tb/reset_tb.sv) starts with rst_n unknown and checks every output bit of the
model and of a bare sequencer, whose dec stays unknown until its first strobe,
twice a clock over four master periods with random register traffic and a
second reset. At the reset values the sequencer was compared with the one of
commit bc0550f, output for output, in a one-off Icarus run over three master
periods (1438 clocks, 2876 comparisons, random dec, rst_n pulses at 49.9 and
71.3 us), with no difference. ``make logic`` runs the bench and ``make flow``
the stock flow.

.. list-table::
   :header-rows: 1
   :widths: 40 14 30

   * - Figure
     - Result
     - Run
   * - logic.failures
     - 0
     - ``signoff sim signoff/donqs.toml logic``
   * - logic.unknown_outputs
     - 0
     - the same run
   * - flow.violations (routing DRC and antenna)
     - 0
     - ``signoff sim signoff/donqs.toml flow``
   * - flow.setup_slack_ns, worst of ss_100C_1v60 and ff_n40C_1v95, 5% derate
     - 56.692 ns
     - the same run
   * - flow.hold_slack_ns, the same
     - 0.192 ns
     - the same run
   * - flow.power_uw, typical Liberty, activity of a gate-level run
     - 18.4 uW
     - the same run

The power comes from the routed netlist with its extracted wiring, the
typical Liberty (tt_025C_1v80) and the switching activity of tb/power_tb.sv,
a gate-level run of three master periods at the reset values with about one
hit in three windows and one register write a period.

**Over the power budget with every flip-flop on the clock.** With the
register file the sequencer had 94 flip-flops, and the flow gave 40 uW at
typical with the activity of the gate-level run, against the 20 uW that the
power row's budget allows for the sequencer. A flip-flop of the kit costs
about 0.4 uW at 10 MHz in clock-pin power alone (0.041 pJ a cycle in the
typical Liberty), whether its data changes or not, and the stock clock tree
used 21 clkbuf_16. The staged copy, the active copy and the hit counter now
sit on clocks gated by the kit's dlclkp cell, enabled by a write, by the end
of a master period and by a count. The phase outputs, the slot counter and
the decision sit on a fourth gated clock that is enabled only when one of
them is about to change, so only the 8-bit window counter runs on every edge.
The flow builds the tree from clkbuf_4 in clusters of up to 30 sinks, on a
110 um core. Power fell to 18.4 uW (run above).

**Gated registers unknown at time zero.** The gated banks were reset only by
the edge of rst_n, and a testbench that holds rst_n low from time zero gives a
simulator no edge. The timing registers stayed unknown, and the comparison
with the old sequencer went unknown at the first take-over (48.2 us). The
gates also open while rst_n is low, so the clock resets the banks as it does
every other flip-flop.

**$isunknown on a vector.** In Icarus, ``$isunknown`` returned 1 for a fully
known 21-bit concatenation of the routed netlist's outputs, so the activity
run stopped as if an output were unknown. The testbenches compare each bit
with 0 and 1, or test an XOR over the vector.

**Reset released near a clock edge.** rst_n reached every flip-flop directly,
and each clock-gate enable held an ``!rst_n`` term so that a testbench
starting with rst_n low at time zero still reset the gated banks. A release
exactly on a rising edge, or 0.1 ns before one with 0.3 ns on the enable
path, let the still-open gates clock the banks out of reset, and the bare
sequencer came up with refused at 1 and the hit counter at 1 with no write
and no decision (Icarus). The reset test passed, because it only looked for
unknown values. The sequencer now has a two-flop synchroniser. rst_n clears
it at once, and its output is released just after the second rising edge
that sees rst_n high. Every other flip-flop takes that output, and the gate
enables no longer see rst_n. Time zero is handled in the testbenches, which
start rst_n unknown and assert it after time zero. The first period starts
on the third rising edge that sees rst_n high, so R moved two clocks later,
from 3.25 to 3.45 us in the benches. decide, startup and leakage at tt gave
3, 1 and 0.0026 fC with the new R (at 686a0fe). In the SDC rst_n is a false
path, and OpenSTA times the synchronised reset's recovery and removal at
every flip-flop.

**The period limit at the slowest clock.** The 50 us limit was a count of
500 clocks. With clk between 9.9 and 10.1 MHz, MAX_PERIOD is 495 clocks
(50.0 us at 9.9 MHz), and the reset values give 492. Before the change,
windows 2 with reset_len 40 and sample 120 was accepted and ran 498-clock
periods, 50.3 us at 9.9 MHz. The rule reads a table of the largest slot for
each window count, (495 - 12)/(windows + 1), built at elaboration. Synthesis
had already made the old multiplier small, so the saving is modest (740 cells
became 707). The flow times the sequencer at 99 ns, which took its power
from 18.8 to 19.2 uW with the synchroniser's two flip-flops.

**When a write acts.** The active copy used to be taken on the period's last
clock, so a write in either of the last two clocks acted one period late.
It is now taken on the edge after mr rises. The phases read the registers
only outside the setup, so the move costs nothing, and a write accepted on
the edge at which mr rises, or earlier, acts from the period that edge
starts. The hit counter's clear still acts at once. The counter is a status
that firmware reads and then clears, so a clear that waited for the period
would drop the hits counted in between.

**What the testbench checked.** The old bench held the period under 500
clocks only in its own arithmetic, and only four register settings ever took
effect, so no period over 467 clocks ran. A limit loosened by one clock, a
7-bit position counter, a windows check on three bits and hit reset to 1 all
passed it. The bench now keeps a register model that samples the port on
every edge and compares every phase, register read and refused with it on
every clock, in reset too. It measures each master period on mr, with a
watchdog at 496 clocks, runs the largest legal period for each window count
(456, 495, 492, 492 and 492 clocks), refuses 496, writes bytes with bits
above each field with a read-back after each, and ends with 24 periods of
random writes from a fixed seed (91 writes). The reset test releases rst_n
on an edge and 0.1 ns either side of one, on a bare sequencer with and
without 0.3 ns on its enables, and compares every output and register read
with its documented value. Each slip above is a planted fault (design
review, F1 and F3 to F5).

**The register port on transistors.** The port is brought to the channel's
pins through the bridges, which give its outputs 1 ns edges. The bench drive
holds every input at 0 V through 50 ohm, so every other bench runs at the
reset values, and bench/registers.sp programs the port by altering those
sources. decide at tt with the pins stayed at 3 of 3 and 339.54 uW. The
registers bench runs at 99 ns, the fastest clock of the range. In the middle
of the first master period it writes a refused windows = 6, then windows = 3,
sample = 90 and cal_step = 65, which puts sample - cal_step exactly at the
rule's 25 clocks, and reads each back through the pins. The first period
keeps the reset timing to its end and the second runs exactly three windows
at the new timing, every phase edge within 5 ns of its clock. Inputs 0.4 fC
either side of the 20 fC threshold are decided right at every corner, and an
event at R + cal_step moves the threshold by 0.045, 0.028 and 0.061 fC
(tt, ss_cold, ff_hot) against one 20 ns after R, so 2.475 us of settling is
enough at the fastest clock. That figure also holds the drift between windows
1 and 3.

**A kit buffer on every port bit cost half of CI.** The port's 21 bits first
passed the kit's buf_2 each, as clk, rst_n, hit and valid do. The CI run of
47d6d0c then took 35 min 31 s and 265.7 CPU-minutes against 29 min 50 s and
180.6 before, and every channel bench ran about half again as long (decide at
tt 140 s of CPU against 94 s, the registers bench 260 s). The buffers are 21
more BSIM4 cells in every time step, and they carry nothing that the analog
chain sees, so the port now meets the bridges directly. decide at tt then took
84 s and the registers bench 152 s, with the same figures (3 of 3, 339.54 uW,
13 of 13 and 0.045 fC).

**Time reversals with the port's edges on the clock's falling edge.** With
the buffers gone, the CI run of 9bf5fc1 lost the registers bench at ss_cold:
ngspice printed "time reversal" in the Icarus shim 14 times, at the port's
edges, which the deck placed on the clock's falling edges, and signoff took
the run as giving no value. A 5 ns step limit did not help. The deck now
drives the port 15 ns after rising edges, inside the 19.8 ns that the flow's
input delay allows, and all three corners ran with no reversal and the same
figures (13 of 13, 0.045, 0.028 and 0.061 fC).

**Three slips in the first registers run.** ``compose ... values 5 3 -1``
reads ``3 -1`` as a difference, so the vectors of expected reads came out
short and the reads past their end gave only warnings. The "no check" markers
are positive now. A pin at 0 V can read a few microvolts below zero, which a
``< 0`` test on a -1 marker counted as a missed measurement. And every phase is
low at the operating point, so mr rises when reset is asserted, and the second
period starts at mr's second rising edge, not its first.

**A flow report that judged no fanout.** The new report sections showed that
neither the SDC nor the Liberty set a fanout limit, so the fanout row counted
nothing. The SDC sets a limit of 20, and a report with no fanout limit fails
the flow bench. The activity of the gate-level run reaches 99.9% of the pins
(2863 of 2865, the two others antenna diodes).

Benches
-------

**The operating point has every phase low.** ngspice solves the operating
point before the sequencer has seen a clock edge, so every bridge output is
low. S1 was open, and with 1 nA leaking in, ``in`` sat at 10 V and S1 could
not pull it back. The sensor's leakage turns on at 0.3 us, after S1 has
closed, and the floating nodes of the analog chain (vhold, ``in``, vint, the
gain stage's summing node and vamp) start at vdd/2 through ``.ic``. The
start-up bench ramps from zero with no operating point and uses neither.

**Comparisons in a control section.** ``<`` and ``>`` in an ngspice control
line redirect output, so ``let correct = (hit2 < vhalf ...)`` tried to read a
file. The decks use ``lt`` and ``gt``.

**The threshold followed the capacitor corner.** The benches programmed a
0.12 V step at every corner, but Ccal is 29.47 fF at ss_cold and 21.13 fF at
ff_hot (lone copy in an AC run), so the decide bench judged 0, 1.5 and
4.5 fC against 3.54 and 2.54 fC there. The step is now set from Ccal at the
corner, read from a lone copy of the integrator's xccal instance that ``make``
generates. The benches also stepped vcalh, which the datasheet's section on
programming the threshold says must be held fixed. vcalh is held at 1.25 V
and the step is taken off vcall.

**A second analysis restarts the sequencer.** An ``ac`` run on the lone copy
followed by ``alterparam`` and ``reset``, or by the transient alone, made
d_cosim print "This VVP simulation has already run and can not be reused"
and report zero inputs and outputs for the sequencer. libvvp runs once in a
process. The decks read the lone copy's capacitance from the instance
(``@c.xccal_lone.xdevice.c1[capacitance]``) before their only analysis and
``alter`` the pwl of the step source. A pytest shows that the value equals the
AC run's at tt, ss and ff.

**Records labelled as schematic.** The first crossing and range records said
"netlists: schematic" in their header, a fixed line in tools/records.py, while
their runs used the drawn core extracted. The header now names each block's
netlist from the configuration that the run used, and the records were made
again with it.

**Time reversal in the co-simulation.** In the CI run of 37ee253 the margins
bench at ss_cold, mismatch sample 15, printed "Error: time reversal
(3.150794e-06->3.150730596e-06) in Icarus Shim VPI!". ngspice rejected a time
point 64 ps after the clock edge at 3.15 us, which Icarus had already taken,
and signoff counted the run as giving no value. The run's figures were
complete, but a rejected step behind a digital event can move the sequencer's
edges, so the run is not trusted. The margins deck now limits its step to
5 ns (it runs only 5.25 us), and its 72 samples at tt, ss_cold and ff_hot
gave no such line and the same margins as before (72.4 mV at ss_cold
sample 12, 85.06 mV at ff_hot sample 18, 90.41 mV at tt sample 6).

**CI and records on the same cores.** A CI run started while ten record runs
shared the eight cores lost the threshold bench at every corner and eight
spread samples to the 20 minute limit of those command benches. The runs are
correct alone (about 14 minutes for the threshold bench at tt), so records and
CI are run apart, and the README says so.

Verification and records
------------------------

This section keeps how the benches judge the channel, the planted faults, the
error budget and the records of runs too long for CI.

Make targets
~~~~~~~~~~~~

Beside ``make`` and ``make test``, the Makefile runs single benches, the
records and the datasheet's plots.

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``make sim``
     - runs the whole channel at typical and prints its decisions and power
   * - ``make signoff-core``
     - signs off the drawn core alone
   * - ``make layout-png``
     - renders the core's layout to doc/core_layout.png
   * - ``make history``
     - the history bench at tt: +100, -100 and 20 fC at R + 3.0 us and the windows and threshold after them
   * - ``make ripple``
     - 10 mV of supply ripple at 100 kHz and 1 MHz, a vcalh step and the supply paths block by block, into records/ripple.txt
   * - ``make decisions``
     - the threshold rows at tt, ss_cold and ff_hot and eight spread seeds at tt, with and without the breakpoints at each judged latch, into records/decisions.txt
   * - ``make comparator-offset``
     - the core's flip point under mismatch, 50 seeds at tt on the extracted and the schematic core and at ss_cold and ff_hot on the extracted core, into records/comparator_offset.txt
   * - ``make budget``
     - prints the error budget
   * - ``make logic``
     - the sequencer's self-checking testbench and reset test around the model
   * - ``make flow``
     - the stock OpenROAD flow on the sequencer, with its slack, violations and power
   * - ``make crossings``
     - each block's shortest bench, the decide bench and the held bench at the crossings of the ranges, into records/crossings.txt
   * - ``make mismatch``
     - the spread bench at ss_cold and ff_hot (24 samples) and at tt (72), one record a run, into records/mismatch_CORNER.txt
   * - ``make range``
     - the integrator's output against charge over plus and minus 200 fC at ss_cold, ff_hot, ss_hot_lv and ff_hot_lv, into records/range.txt
   * - ``make model-transfer``, ``model-range``, ``model-train``, ``model-noise``
     - the model's records, each with its parameters from block runs at the corner, into records/model_*.txt
   * - ``make plots``
     - the datasheet's plots into doc/: noise by corner, the channel's waveform and the sequencer's timing diagram from runs of their own under build/plots, the model's threshold transfer and the mismatch spread from the records, and the core's layout; it installs matplotlib into a venv under build/

Reading the results
~~~~~~~~~~~~~~~~~~~

The model row compares the real-number model's threshold, with its
parameters from block runs at the corner, with the transistor search of the
spread bench at the same corner. The logic and flow benches run once, in
Icarus and in the stock OpenROAD flow, which times its own slow and fast
corners. The flow's power comes from the routed netlist with its extracted
wiring and the switching activity of a gate-level run of three master
periods (tb/power_tb.sv).

The decide bench sets its step from Ccal at the corner (25.06, 29.47 and
21.13 fF), so each corner judges a 3.0 fC threshold. The threshold at the
20 fC setting is 20.05, 23.57 and 16.90 fC at the three corners in the top
bench, which keeps the 0.8 V step, while the leakage bench sets its step for
20 fC at the corner. Power is judged at tt only, and the ff_hot figure is
given for information. The noise estimate does not include the shot noise of
the sensor's 1 nA leakage, 0.044 fC over both 6.0 us windows, which belongs
to the sensor. The noise stretch row is missed at tt (0.159 fC) and ff_hot
(0.186 fC), where the amplifiers' noise through the quad difference is 0.141
and 0.168 fC of it.

The 20 fC error row is the analog crossing of the window whose event equals
the setting, V(Cs) - V(C2) over the charge gain measured in the same run,
without a decision search, so it leaves out the comparator's own offset
(0.002 fC systematic in the error budget). Its charge gain comes from the
25 fC and 20 fC windows, which the gain stage's clamp compresses at ff_hot
(see the gain stage's notes), so the ff_hot error reads high rather than low.

At the 20 fC setting the threshold also moves from window to window by
0.021 fC at tt and 0.033 fC at ff_hot with every event at the same time,
because the integrator's gain falls a little as vint nears the bottom of its
range after four 20 fC windows and the calibration charge. The 20 fC leakage row
takes each window against the same window of a second period, so it judges
the event time alone, and the leakage bench prints the window part as
position_fc. The supply pulse is judged in its window, the two after it and
data window 1 after the next threshold window, and the step in its window and
data window 1 after the next threshold window.

The 24 spread samples run from 2.68 to 3.49 fC around a mean of 3.09 fC, and
their charge gain from 11.37 to 11.43 mV/fC. Nearly all of the spread is the
comparator's (see the error budget). The sigma was 0.128 fC in the CI run of
ed82c6f, before the core was redrawn as a mirror with its quad cross-coupled,
and 0.150 fC in the CI run of 138d578, with Cf at 0.5 pF. The comparator's
part, a voltage at Cs - C2, grows with Cf when it is referred to the input,
and a changed netlist gives every seed a different draw. The model's
threshold is 3.002, 2.997 and 3.008 fC at tt, ss_cold and ff_hot, against
3.035, 3.057 and 3.029 fC on transistors.

**Documents behind the circuit.** The commits that took Cf to 0.65 pF left
the README's Results and the datasheet's Characteristics at the figures of
the CI run of 138d578, made with Cf at 0.5 pF: a sigma of 0.150 fC and noise
of 0.142, 0.120 and 0.166 fC, where the clean-clone CI run of a7051c7 gave
0.196 fC and 0.159, 0.135 and 0.186 fC. The quiet-sensor paragraph's "more
than six sigma" and the routing section's 16 mV/fC went with them. Both
documents now take every row from the CI run of 4967aad, the quiet sensor's
margin from its noise and sigma together (about 5.6 sigma at the 1.5 fC
setting), and the crossings table from the crossings record of 699935f.

A StrongARM strobed with ngspice's own step control can decide on the time
step rather than on its inputs: on the core alone the flip point moved by
0.32 mV at tt and 0.87 mV at ss_cold, and at ff_hot it resolved to neither
side. Every deck that decides sets breakpoints every 0.03 ns from 0.5 to
4.5 ns after each judged latch's clock edge (the core's decks a time point
every 20 ps around each strobe), which holds the core within 0.012 mV of a
run with reltol 1e-6 for about 1 s a decision. ``make decisions``
(records/decisions.txt) runs the threshold rows and eight spread seeds both
ways. The rows did not move, and one seed of eight moved by 0.028 fC, about
half of the search's 0.05 fC bracket.

Planted faults
~~~~~~~~~~~~~~

Each fault is a patch in tests/faults that signoff applies to a copy of the
project, and signoff runs the row it names at every corner of that row.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - s1_width_slip.patch
     - S1 drawn at w = 2.4 um instead of 24 um
     - pm_integrator: 39.9 deg at ss_cold and 57.8 deg at tt (70.6 deg at ff_hot)
   * - pre_n_trunk_off_mirror.patch
     - pre_n's met4 trunk drawn at x = 7.5 um, half a micron off the mirror of pre_p's; DRC and LVS stay clean
     - core_flip on the extracted core: 0.188, 0.159 and 0.237 mV at tt, ss_cold and ff_hot against 0.1 mV
   * - cal_switch_no_pmos.patch
     - the calibration switch to vcalh left as a lone NMOS
     - cal_charge: -1.22 fC at tt and -8.14 fC at ss_cold against 0.4 fC; at ff_hot the NMOS alone still delivers the charge (-0.00002 fC), so that corner does not catch it
   * - registers_at_once.patch
     - the active registers take the staged copy on every clock, so a write acts in the middle of a master period
     - logic_bench: 26 failed checks
   * - period_limit_plus_one.patch
     - the period rule allows MAX_PERIOD + 1 clocks
     - logic_bench: 19 failed checks, first the refused 496-clock write and the measured period
   * - position_seven_bits.patch
     - a 7-bit position counter
     - logic_bench: 14 failed checks, first the period watchdog
   * - windows_low_bits.patch
     - the windows range checked on write_data[2:0]
     - logic_bench: 6 failed checks (9 read back as 1)
   * - hit_reset_one.patch
     - hit reset to 1
     - logic_bench: 16 failed checks
   * - hit_follows_dec.patch
     - hit takes dec on every clock
     - logic_bench: 9 failed checks, first hit changing without valid
   * - reset_unsynchronised.patch
     - the synchroniser bypassed and the ``!rst_n`` gate terms back
     - logic_bench: 35 failed checks, first the reset test's release on an edge

All nine channel faults and the core's were caught in the CI run of 4967aad:
s1_width_slip at 39.9 deg (ss_cold), cal_switch_no_pmos at -8.14 fC
(ss_cold), the logic slips with 6 to 35 failed checks as in the table, and
pre_n_trunk_off_mirror on the core at 0.188, 0.159 and 0.237 mV. With Cf at
0.5 pF, in the CI run of 138d578, s1_width_slip gave 35.4 deg at ss_cold.

Drawn core
~~~~~~~~~~

The core (C2, Cs and Cd with their switches, the preamplifier, the StrongARM
and the SR latch) is drawn by layout/core.py and signed off on its own with
signoff/donqs_core.toml. It is 104.0 x 184.8 um (19217 um2). The twelve
capacitor units sit in a ring of eighteen dummies whose top plates are tied to
vss:

::

    .   .   .   .   .   .
    .   Cd  Cd  Cd  Cd  .
    .   C2  Cs  C2  Cs  .
    .   Cs  C2  Cs  C2  .
    .   .   .   .   .   .

C2 and Cs share the array's centre, and the right half of the core is the
mirror of the left about the vertical axis, wires included, with every C2-side
part mapping onto its Cs-side twin:

- the C2 and Cs lines, drops and sampling switches,
- the cross-coupled input quad (thr devices upper left and lower right), with
  c2 and cs each reaching its far device through a drop of its own,
- the loads, sixteen 21.25 um pieces in the order N N P P P P N N P P N N N N
  P P, common-centroid, with mirrored series joints,
- the tail pair, the bias diode and its mirror's ib track,
- the StrongARM, its tail drawn as two halves, and latch brought down two
  trunks at plus and minus 12 um,
- the SR latch, with the dec buffer on the axis.

Four things are not mirrored. set_b and rst_b each cross the axis once, which
no mirror can draw, and their risers differ in length (pre_p to set_b 0.673 fF
against pre_n to rst_b 0.700 fF, extracted). The C2 bus lies above the Cs bus,
q and q_b run on stacked tracks, and Cd's precharge shares pres with Cs, so
pres passes C2's switches. pres is at the same level when C2 is sampled and at
every decision, so its 2.0 fF to C2 does not move the threshold. Cd's row sits
above every C2 and Cs line with a vss shield under it.

.. image:: core_layout.png

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic full rules
     - 0 errors
   * - LVS (Magic, netgen)
     - match
   * - Wiring capacitance, extracted
     - 634.7 fF in all; C2 to Cd 0.051 fF, Cs to Cd 0.029 fF
   * - core_decide, extracted: levels 1.5 mV apart, C2 at vdd/2 and vdd/2 + 0.4 V
     - 4 of 4 at tt, ss_cold and ff_hot
   * - core_flip, extracted: flip point with C2 and Cs held, worse of the two levels
     - +0.042, +0.022 and +0.071 mV at tt, ss_cold and ff_hot (at most 0.1 mV)
   * - Planted fault tests/faults/pre_n_trunk_off_mirror.patch
     - core_flip 0.188, 0.159 and 0.237 mV, caught

The figures come from ``signoff run signoff/donqs_core.toml`` on 2026-12-22 at
commit ee2ddb7, and the CI run of 1b5fdb9 gave the same. The core bench drives every phase and its complement through
the phase drivers' pairs and runs in about 8 s at a corner. The flip-point
bench (bench/core_flip.sp) holds C2 and Cs from sources with every switch
open, strobes the latch through the drivers' pair and bisects Cs - C2 to
0.005 mV at each level, in about 21 s at a corner. The fault check runs the
flip-point bench on the patched copy.

Benches
~~~~~~~

The table gives the time of one run of each bench inside the CI run of
ed82c6f, from its run folder's first and last file, with eight runs sharing
the eight cores. Every run is single-threaded, so this is close to its CPU
time. Earlier runs of the same bench at tt differed by up to 40% with other
simulations on the machine, so the figures are only a guide. The registers,
cal_charge, logic and flow rows are newer: the CPU time of ``signoff sim`` at
the corner on 2026-12-23 (the registers bench with the port's buffers taken
out and its edges after rising clock edges, three corners at once; cal_charge
and logic before the merge), the flow's wall time with the fanout limit, and
the held bench's runs in the CI run of 4967aad.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - tt
     - ss_cold
     - ff_hot
   * - decide
     - one master period, five data windows
     - 1.5 min
     - 1.4 min
     - 1.9 min
   * - threshold
     - short master periods of the 1.5 and 3.0 fC searches and one full period
     - 5.3 min
     - 4.5 min
     - 5.1 min
   * - spread
     - the 3.0 fC search for each of 24 mismatch samples
     - 67 min in all
     - (tt only)
     - (tt only)
   * - margins
     - the channel to R + 2 us of the threshold window, then vds and vdsat of every OTA device
     - 0.2 min (24 samples at each corner, 15 min in all)
     - 0.2 min
     - 0.3 min
   * - leakage, 3.0 and 1.5 fC
     - one master period each
     - 1.4 and 1.5 min
     - 1.1 and 1.2 min
     - 1.6 min each
   * - leakage, 20 fC
     - two master periods
     - 2.8 min
     - 2.3 min
     - 3.0 min
   * - supply
     - two master periods, the next threshold window and one data window (pulse in the first, step in the second)
     - 3.2 min
     - 2.5 min
     - 3.4 min
   * - history
     - two master periods
     - 2.8 min
     - 2.1 min
     - 2.9 min
   * - noise
     - two .noise runs and one AC point
     - under 3 s
     - under 3 s
     - under 3 s
   * - stability
     - loop gain of each amplifier in both states
     - under 3 s
     - under 3 s
     - under 3 s
   * - startup
     - supply ramp, 9 us of reset, two data windows
     - 1.0 min
     - 0.9 min
     - 1.1 min
   * - top
     - the threshold window and two data windows at the 20 fC setting
     - 0.9 min
     - 0.8 min
     - 1.1 min
   * - model
     - the block runs, the model's search in Icarus, then the transistor search of the spread bench
     - 4.1 min
     - 3.7 min
     - 4.2 min
   * - registers
     - two master periods at 99 ns: writes and reads through the pins, then three data windows at the written timing
     - 2.7 min
     - 2.1 min
     - 2.8 min
   * - cal_charge
     - the integrator with its calibration switches, cal stepped at 0.8 V
     - about 10 s
     - about 10 s
     - about 11 s
   * - logic
     - the sequencer's testbench and reset test around the model, in Icarus
     - 14 s
     - (no corners)
     - (no corners)
   * - flow
     - the stock OpenROAD flow on the sequencer, a gate-level activity run and the timing and power report
     - 4.0 min of wall time on 2 cores
     - (no corners)
     - (no corners)
   * - held
     - one master period with the integrator loaded to each end; at tt and ff at 1.7 V and 85 C, 1.5 and 1.4 min
     - 1.6 min
     - 1.3 min
     - 1.7 min
   * - range
     - the integrator alone, 25 charge steps of up to 200 fC (records/records.toml, not in CI)
     - not run
     - 1.3 min (earlier channel)
     - not run

The clean-clone CI run of 4967aad, on 2026-12-24 on the machine of the
README's figure, took 25 min 15 s of wall time and 188.8 CPU-minutes, against
24 min 37 s and 180.3 CPU-minutes for 138d578 on the same kind of machine.
The held bench's five runs, 7.5 minutes, are most of the difference. The
spread search ran 174 trials over its 24 samples. Clean-clone runs of
595147f and of a7051c7 (the circuit and rows of 4967aad) on a machine of
2026-12-23 that ran the channel about 2.5 times slower (decide at tt 212 s
of CPU against 84 s) took 545.0 and 552.2 CPU-minutes, 75 min 31 s and
74 min 40 s of wall time, and both ended SIGNOFF PASS. The clean-clone CI
run of 14790dc, with documents changed only, took 25 min 53 s and
194.4 CPU-minutes on the machine of 4967aad's run, with the same figures.
The two runs of the same benches differ by 3% in CPU time, and the margin to
the 200 CPU-minutes is now 5.6 minutes.

Error budget
~~~~~~~~~~~~

``make budget`` prints the budget that splits the threshold error at the 3.0 fC
setting. Its droop and settling inputs are the block and channel figures at
tt named in budget/error_budget.py, on the schematic, and its noise inputs
are the noise bench's terms at tt in the CI run of 4967aad. Its
comparator terms come from the drawn core extracted: the sigma from 50 seeds
of the core's block bench at tt (records/comparator_offset.txt) and the
systematic term from the flip-point row's worst corner (0.071 mV at ff_hot).
Its spread figures are the CI run's, its end-of-range gain loss comes from
the range record, and the rest is computed from the sizes.

::

   Threshold sigma under mismatch (tt)                fC
   comparator offset (preamp and StrongARM)        0.202
   injection mismatch of the C2 and Cs switches    0.006
   Ccal mismatch                                   0.004
   integrator and gain-stage offsets (cancel)      0.000
   integrator settling, tail and branch currents   0.000
   search resolution (uniform over the bracket)    0.014
   total, root sum of squares (limit 0.45)         0.203

   spread bench (tt, 24 seeds): 0.196 fC in all
     analog crossing alone 0.009 fC, against 0.007 fC from the analog terms above
     comparator's part 0.196 fC, against 0.202 fC from 50 seeds of the core alone
     not covered by the budget: 0.000 fC

   Mean threshold error (worst corner)                    fC
   settling of an event against the calibration step   0.004
   C2 droop over 40 us                                 0.001
   sensor leakage over unequal windows                 0.000
   integrator gain near the end of its range           0.138
   systematic comparator offset                        0.006
   S1 injection left at the first release              0.009
   total, linear (limit 0.4)                           0.159

   Noise (tt, 10 pF)                                        fC rms
   integrator and gain stage through the quad difference     0.141
   gain stage reset sample, difference of the two releases   0.071
   kT/C on C2 and Cs                                         0.007
   comparator (preamplifier and StrongARM)                   0.017
   total, root sum of squares (limit 0.25)                   0.159
   shot noise of 1 nA of sensor leakage over both windows, beside the total: 0.044 fC

   charge gain at the comparator: 12.3 mV/fC

The analog crossings of the spread run of 4967aad (3.0 fC less the first
trial's V(Cs) - V(C2) over the charge gain) scatter by 0.009 fC, against
0.007 fC from the budget's analog terms. The part between the crossing and
the decision is 0.196 fC, and 50 seeds of the comparator alone give 0.202 fC
(95% interval 0.169 to 0.252 fC at the budget's 12.3 mV/fC), so the budget
covers the spread. The 1.11 mV that the budget used before came from 10 seeds
of an older netlist. The extracted core's comparator sigma (2.49 mV) is
larger than the schematic core's (1.47 mV) on the same bench, and the cause
is not found (see the core's notes).

The noise terms follow the corrected estimate. The gain stage's reset noise
is read at the summing node, which also holds S2's kT/C, carried to vamp by
(C1 + Cp)/Cfb with Cp of 125 to 137 fF, and weighted by the difference of the
two releases, which cancels what is slower than their separation. The
comparator's own noise is a term of its own.

The end-of-range term takes the integrator's incremental gain from 180 to
200 fC against its gain near zero at ff, 1.7 V and 85 C (records/range.txt,
1.5% less). The threshold window samples the calibration charge near vhold,
so a window at that end reads its packet and its 6 fC of leakage 1.5% low,
0.138 fC in all. The held bench's judged windows follow its clipped loading
windows, whose history moves their thresholds, so its threshold error does
not measure this term. One run with the charge built up by ordinary packets
(+130 fC, then 4.5 fC in three windows) at ff, 1.7 V and 85 C, core extracted
and the other blocks schematic, put the threshold at about +198 fC 0.195 fC
high (design review G3). That is more than this term and the mean error near
the middle of the range (+0.029 fC at ff_hot) together, so the term may be
low by about 0.03 fC. The run was made once and its deck was not kept.

Records
~~~~~~~

Runs too long for CI are make targets. Each writes records/TARGET.txt, whose
first line names the target, with the date, the commit, every result and every
failure. A failed run is written as RUN FAILED with its cause, never as a
figure, and the target then exits non-zero. ``RECORD_CORES`` (default 2) sets
the cores, and ``CASES`` narrows a target, for example `make crossings
CASES="--corners ss_hot_lv --benches decide"`. The corners and benches that
only the records use are in records/records.toml, outside signoff/, so that
CI does not run them.

``make crossings`` runs stability, noise, the four block benches in
bench/block/, the decide bench and the held bench at six corners. Each row of the
specification is marked PASS or FAIL against its limit. A row limited to tt
(power) and the stretch rows are marked INFO.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Res and cap
   * - ss_cold_hv
     - ss
     - 1.9 V
     - -40 C
     - high
   * - ss_hot_lv
     - ss
     - 1.7 V
     - 85 C
     - high
   * - ff_cold_hv
     - ff
     - 1.9 V
     - -40 C
     - low
   * - ff_hot_lv
     - ff
     - 1.7 V
     - 85 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.7 V
     - -40 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.9 V
     - 85 C
     - high

The first four keep the passives that the locked corners pair with each
process. The last two are ss_cold and ff_hot with only the passives flipped,
so a difference from the locked corner comes from the passives alone. They
keep the supply and temperature of the locked corner because those are
already the worst ends for that process (ss at 1.7 V and -40 C for headroom
and speed, ff at 1.9 V and 85 C for leakage and power).

``make mismatch`` runs the spread bench with ``signoff sim --samples N``, whose
samples are seeds 1 to N, and writes one record a run,
records/mismatch_CORNER.txt. ``--runs CORNER:N:DRAW`` passes ``--seed DRAW``, whose
samples are seeds DRAW x 10000 + 1 on, another draw that shares no seed with
the row's. The script always passes ``-j``, because signoff uses every core
without it. Each record lists every sample's threshold, the mean, sigma,
minimum and maximum, and names any sample more than 3 sigma from the mean. A
run of 72 at tt also gives seeds 1 to 24, the row's samples, and 25 to 72
apart.

``make range`` runs bench/range.sp, the integrator alone with its bias, the gain
stage held in reset as its load, the core and the phase drivers. Each of 25
charges from -200 to +200 fC is its own transient: master reset, release,
one step through the sensor's injection capacitor, and vint 2 us later. The
record gives vint against charge, the gain within 10 fC of zero and the worst
deviation from the least-squares line. The model can take its gain curve from
it.

The records in records/ were made with the drawn core extracted
(capacitance only) and the other blocks as schematics. The crossings and
range records were made on 2026-12-23 at 699935f, with Cf at 0.65 pF. The
ripple and model transfer records were made on 2026-12-22 on the channel with
five data windows, the held vmid, the gain stage's new bias and clamp and the
vpre pull-up, and Cf at 0.5 pF. The mismatch and other model records are
older and were not made again; they describe the channel before those
changes.

``make crossings`` (records/crossings.txt, commit 699935f) found no failure.
At all six crossings the decide bench got 3 of 3 and the held bench 3 of 3,
with its own threshold error within 0.087 fC (ss_hot_lv) in windows that
follow its clipped loading windows. Noise stayed at or below
0.187 fC (ff_hot_lv) against the 0.25 fC row, and the integrator's phase
margin at or above 67.6 degrees (ss_cold_rc_low). Power, whose row applies at
tt only, reached 367.9 uW at ff_cold_hv and 366.0 uW at ff_hot_rc_high. The
noise stretch row is missed at ss_hot_lv (0.177 fC), ff_hot_lv (0.187 fC)
and ff_hot_rc_high (0.174 fC).

``make decisions`` (records/decisions.txt, commit 25eb4fb, the cross-coupled
drawing) gives the same errors both ways to 0.0001 fC at every corner, and
seven of eight spread seeds the same threshold. Seed 8 moved from 3.094 to
3.066 fC, about half of the search's 0.05 fC bracket.

``make comparator-offset`` (records/comparator_offset.txt, commit c3c85bf)
gives the core's flip point a sigma of 2.49 mV at tt, 1.86 mV at ss_cold and
3.38 mV at ff_hot on the extracted core and 1.47 mV at tt on the schematic
core, 50 seeds each, bisected to 0.016 mV at vamp.

``make ripple`` (records/ripple.txt, commit a68eb97) runs one master period
with 10 mV of sine on vdd at 100 kHz and at 1 MHz, one with a 10 mV step of
vcalh in data window 3, and bench/block/supply_paths.sp, which moves one
block's supply at a time. Each window is taken against the same window of a
run with a flat supply. At 100 kHz the worst window moved by 0.094 fC at tt,
0.094 fC at ss_cold and 0.206 fC at ff_hot, about the step sensitivity times
the supply change between R and the sample. At 1 MHz it moved by 0.004, 0.007
and 0.002 fC. Note that 1 MHz is a multiple of the window rate, so the ripple
has the same phase at R and at the sample in every window, and that case is
a best one. No limit applies to ripple. vcalh moved window 3 by 0.0251,
0.0293 and 0.0211 fC per mV, Ccal times the step at each corner.

``make mismatch`` was run at ss_cold and ff_hot with 24 seeds each
(records/mismatch_ss_cold.txt and records/mismatch_ff_hot.txt, commit
15ad5d4). The 3.0 fC threshold has a sigma of 0.090 fC at ss_cold (mean
2.98 fC, 2.76 to 3.14 fC) and 0.119 fC at ff_hot (mean 2.93 fC, 2.68 to
3.14 fC), and no sample lies more than 3 sigma from its mean.

At tt, ``make mismatch CASES="--runs tt:72"`` (records/mismatch_tt.txt, commit
81cae1b, 2026-12-22, run alone on the machine, 80 minutes of wall time on
eight cores) gives seeds 1 to 24 at 0.1026 fC sigma (mean 2.972 fC, 2.725 to
3.141 fC), the 0.103 fC of the CI spread run of 15ad5d4, and the 48 tail
samples, seeds 25 to 72, at 0.122 fC sigma (mean 2.983 fC, 2.725 fC at
seed 37 to 3.266 fC at seed 40). All 72 together give 0.116 fC. No sample
of either set lies more than 3 sigma from its mean, so the tail shows no
second outlier like the former seed 9; the highest of the 72, seed 40, lies
2.5 sigma above their mean.

``make range`` (records/range.txt, commit 699935f) gives -1.358 mV/fC at
vint near zero at ss_cold, -1.728 mV/fC at ff_hot, -1.354 mV/fC at ss_hot_lv
and -1.725 mV/fC at ff_hot_lv. Over plus and minus 200 fC the integrator
stays within 0.022, 0.083, 0.250 and 0.391 fC of a straight line, the worst
each time at +200 fC. At ff_hot_lv its incremental gain from 180 to 200 fC is
1.5% below its gain near zero, and from -200 to -180 fC 0.7% below. The
deviation from a line is not a threshold error, which depends on the
incremental gain over one window (held bench).

Records on the model
^^^^^^^^^^^^^^^^^^^^

Four targets run the real-number model (model/donqs_channel.sv) around the
sequencer, each with its parameters from the block runs of bench/model.py at
the corner (``bench/model.py parameters``, a bench of records/records.toml).
Their figures come from the model, whose blocks were run with the drawn core
extracted and the other blocks as schematics.

- ``make model-transfer`` (records/model_transfer.txt, commit 51e2493)
  searches the threshold at settings from 1.5 to 20 fC at tt, ss_cold and
  ff_hot, with the calibration charge fitted from the stepped block runs. The
  error against Ccal x step is -0.0034 to -0.0081 fC at tt, -0.0030 to
  -0.0040 fC at ss_cold and +0.0010 to -0.0171 fC at ff_hot.
- ``make model-range`` (records/model_range.txt, commit 964bba0) holds the
  model's straight-line integrator against the transistor range record. They
  differ by at most 0.21 fC at ss_cold and 0.44 fC at ff_hot, where the
  transistors bend at plus and minus 200 fC.
- ``make model-train`` (records/model_train.txt, commit 0dc37f8) runs a seeded
  Poisson packet train of 30600 data windows at 1, 10 and 100 kHz at tt. Every
  wrong decision in a window that no packet outside the accepted intervals
  could reach lies within 0.2 fC of the threshold, and 59% to 73% of the
  packets land outside the accepted intervals.
- ``make model-noise`` (records/model_noise.txt) gives the error rate 0.5 fC
  either side of the threshold with seeded Gaussian noise at each decision,
  sized from the noise bench run at the corner in the same target (commit
  7816fb4): 3.3e-4 at tt and ss_cold and 2.0e-3 at ff_hot, against 3.6e-4,
  3.6e-4 and 1.4e-3 for Gaussian noise of the same rms. Each rate rests on
  1 to 6 wrong decisions out of 3000, so it is known only to within a factor
  of about two, and the run was not lengthened. The noise is an estimate, as
  the noise bench's figure is.
