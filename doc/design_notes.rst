Design notes
============

Each note records a design failure met while building the channel, what
caused it and what fixed it. Figures are from the block or channel runs named
in each note, on the schematic.

Integrator
----------

**Too slow with CL = 8 pF.** The lvt pair's gm/Id stops near 18 to 20 in the
kit's model, so 100 uA gave a 0.6 us closed-loop time constant with 8 pF of
load. CL is 3 pF, which gives 0.31 us at tt (bench/block/amps_tran.sp). White
noise rises by about 1.4 in return.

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
bench at tt. The integrator OTA is about 30 nV/rtHz white at its input. About
half came from the tail bias, converted to differential because the two gates
see 2 pF (vhold) and 12 pF (``in``), and a third from the folding sinks. The
pair itself gave less than a tenth.

Gain stage
----------

**Reset loop at ss_cold.** S2 was a 43 kohm nfet, nearly off at vmid at
ss_cold, and the reset-state margin fell to 58 degrees. S2 is a W = 10 um
transmission gate, which gives 84 degrees there.

**Top mirror in triode at ss_cold.** Fixed with a wider mirror and a narrower
cascode-bias diode.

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
chain in its reset state (next note); vmid then stays within 0.1 mV.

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
