# Donqs

Donqs is a charge-threshold front end for a microcontroller's sensing
peripheral, on SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C). It decides
whether a charge packet from a 10 pF sensor exceeds a programmed threshold of
1.5 to 20 fC. The threshold is set by injecting a known charge through an
on-chip calibration capacitor (Ccal = 25 fF), so the threshold charge is
Ccal x (vcalh - vcall).

The channel uses quad correlated sampling with randomly timed events. A charge
integrator holds every packet until a master reset. A gain-of-eight stage
behind a coupling capacitor is reset before every window, so it only sees what
the integrator gained since its release. In the threshold window the
calibration charge is injected and the result is stored on C2. In each data
window the signal is stored on Cs after exactly the same time from release,
and a comparator decides whether Cs lies above C2. Both windows integrate the
same leakage and see the same reset injection, so both cancel, together with
the amplifiers' offsets. The scheme is the one described in "Studies of the
LBL CMOS Integrated Amplifier/Discriminator for Randomly Timed Inputs from
Fixed Target Experiments" (section III), with the windows counted by an
on-chip sequencer.

```
                 Ccal 25f        Cf 0.5p, S1 (mr)
 vcalh/vcall --TG--||--+     +------||------+
                       |     |              |
 sensor ---- in -------+-----+--(-)         |
 10 pF, 1 nA                     OTA1 ------+---- vint --+-- CL 5.5p
               vhold -----------(+)                     |
      (Cref 10.7p, tied to vmid by mr_ref)            C1 2p   Cfb 0.25p, S2 (gsr)
                                                        |  +----||----+
                                                        +--+--(-)     |
                                               vmid_held ---(+) OTA2 +---- vamp
 vamp --TG (sthr)--+-- C2 1p
                   +------------------> preamp --> StrongARM --> SR latch --> dec
 vamp --TG (ssig)--+-- Cs 1p                  ^
                   +--------------------------+
 vamp --TG (sdum)----- Cd 1p   (C2, Cs and Cd precharge to vpre before each window)
 clk, rst_n, dec --> sequencer --> phase drivers --> every switch
 iref --> bias (cascode mirrors, vmid tap and its hold, vpre) --> every block
```

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of
commit 1b5fdb9 on 2026-12-22, in which `signoff run signoff/donqs.toml` ran
each bench at each corner and ended `SIGNOFF PASS`. The core (C2, Cs, Cd,
their switches and the comparator) is its drawn layout, extracted with
capacitance only. The integrator, gain stage, bias and phase drivers are
schematics, with the channel's estimated wire loads on vint, vamp, vmid and
vpre. The limits are the specification's, except the rows marked as the
project's.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Inputs of 0, 1.5 and 4.5 fC against 3.0 fC decided right | 3 of 3 | 3 | 3 | 3 | decide |
| Mean threshold error at 1.5 fC | within 0.4 fC | +0.025 fC | +0.042 fC | +0.025 fC | threshold |
| Mean threshold error at 3.0 fC | within 0.4 fC | +0.025 fC | +0.041 fC | +0.022 fC | threshold |
| Mean threshold error at 20 fC (project row) | within 0.4 fC | +0.044 fC | +0.016 fC | +0.065 fC | leakage |
| Threshold sigma under mismatch, 24 fixed seeds | at most 0.45 fC (stretch 0.3) | 0.150 fC | (tt only) | (tt only) | spread |
| Input-referred noise, estimate from .noise | at most 0.25 fC (stretch 0.15) | 0.142 fC | 0.120 fC | 0.166 fC | noise |
| Threshold shift, 1 nA, event 0 to 3 us after release, 3.0 fC | at most 0.15 fC | 0.003 fC | 0.001 fC | 0.003 fC | leakage |
| The same at 1.5 fC (project row) | at most 0.15 fC | 0.001 fC | 0.001 fC | 0.001 fC | leakage |
| The same at 20 fC, window position taken out (project row) | at most 0.15 fC | 0.008 fC | 0.006 fC | 0.013 fC | leakage |
| Threshold shift from a 10 mV supply step at R + 1.5 us (project row) | at most 0.1 fC | 0.044 fC | 0.015 fC | 0.075 fC | supply |
| Threshold shift from a 10 mV supply pulse inside a window (project row) | at most 0.1 fC | 0.032 fC | 0.054 fC | 0.043 fC | supply |
| Shift after +100, -100 and 20 fC at R + 3.0 us (project row) | at most 0.1 fC | 0.031 fC | 0.014 fC | 0.021 fC | history |
| Supply power, with 20 uW budgeted for the sequencer | at most 360 uW at tt | 339.5 uW | 311.5 uW | 370.6 uW | decide |
| Integrator phase margin, worst state | at least 60 deg (project: 65) | 77.6 deg | 65.4 deg | 78.7 deg | stability |
| Gain stage phase margin, worst state | at least 60 deg (project: 65) | 86.2 deg | 80.6 deg | 86.4 deg | stability |
| First two data windows right after a cold start | 1 | 1 | 1 | 1 | startup |
| 0.95 and 1.05 of the threshold at the 20 fC setting decided right (project row) | 2 of 2 | 2 | 2 | 2 | top |
| Smallest vds - vdsat of the OTA devices (project row) | at least 50 mV | 102.3 mV | 87.8 mV | 93.1 mV | margins |
| The same, in every one of 24 fixed seeds (project row) | at least 50 mV | 90.1 mV | 74.5 mV | 82.6 mV | margins |
| Model threshold against transistors at 3.0 fC | at most 0.2 fC | 0.028 fC | 0.044 fC | 0.027 fC | model |
| Failed checks of the sequencer's testbench, around the model | 0 | 0 | (once) | (once) | logic |
| Outputs unknown after reset, Icarus | 0 | 0 | (once) | (once) | logic |
| Routing and antenna violations of the routed sequencer | 0 | 0 | (once) | (once) | flow |
| Worst setup slack, ss_100C_1v60 and ff_n40C_1v95 Liberty, 5% derate | at least 0 | 56.374 ns | (once) | (once) | flow |
| Worst hold slack, the same | at least 0 | 0.184 ns | (once) | (once) | flow |
| Sequencer power at 10 MHz, typical Liberty (project row) | at most 20 uW | 18.8 uW | (once) | (once) | flow |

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
to the sensor. The noise stretch row is missed at ff_hot (0.166 fC), where the amplifiers'
noise through the quad difference is 0.154 fC of it.

The 20 fC error row is the analog crossing of the window whose event equals
the setting, V(Cs) - V(C2) over the charge gain measured in the same run,
without a decision search, so it leaves out the comparator's own offset
(0.002 fC systematic in the error budget). Its charge gain comes from the
25 fC and 20 fC windows, which the gain stage's clamp compresses at ff_hot
(see the design notes), so the ff_hot error reads high rather than low.

At the 20 fC setting the threshold also moves from window to window by
0.083 fC at tt and 0.169 fC at ff_hot with every event at the same time,
because the integrator's gain falls by about 1% near the bottom of its range
after four 20 fC windows and the calibration charge. The 20 fC leakage row
takes each window against the same window of a second period, so it judges
the event time alone, and the leakage bench prints the window part as
position_fc. The supply pulse is judged in its window, the two after it and
data window 1 after the next threshold window, and the step in its window and
data window 1 after the next threshold window.

The 24 spread samples run from 2.78 to 3.37 fC around a mean of 3.06 fC, and
their charge gain from 14.78 to 14.85 mV/fC. Nearly all of the spread is the
comparator's (see the error budget). The sigma was 0.128 fC in the CI run of
ed82c6f, before the core was redrawn as a mirror with its quad cross-coupled,
and a changed netlist gives every seed a different draw. The model's threshold
is 2.996, 2.997 and 2.995 fC at tt, ss_cold and ff_hot, against 3.025, 3.041
and 3.022 fC on transistors.

A StrongARM strobed with ngspice's own step control can decide on the time
step rather than on its inputs: on the core alone the flip point moved by
0.32 mV at tt and 0.87 mV at ss_cold, and at ff_hot it resolved to neither
side. Every deck that decides sets breakpoints every 0.03 ns from 0.5 to
4.5 ns after each judged latch's clock edge (the core's decks a time point
every 20 ps around each strobe), which holds the core within 0.012 mV of a
run with reltol 1e-6 for about 1 s a decision. `make decisions`
(records/decisions.txt) runs the threshold rows and eight spread seeds both
ways. The rows did not move, and one seed of eight moved by 0.028 fC, about
half of the search's 0.05 fC bracket.

### Planted faults

Each fault is a patch in tests/faults that signoff applies to a copy of the
project, and signoff runs the row it names at every corner of that row.

| Fault | Slip | Caught by |
|---|---|---|
| s1_width_slip.patch | S1 drawn at w = 2.4 um instead of 24 um | pm_integrator: 35.4 deg at ss_cold and below 60 deg at tt (68.5 deg at ff_hot) |
| pre_n_trunk_off_mirror.patch | pre_n's met4 trunk drawn at x = 7.5 um, half a micron off the mirror of pre_p's; DRC and LVS stay clean | core_flip on the extracted core: 0.188, 0.159 and 0.237 mV at tt, ss_cold and ff_hot against 0.1 mV |
| cal_switch_no_pmos.patch | the calibration switch to vcalh left as a lone NMOS | model: the transistor threshold fell to 1.395 fC at tt and 0.289 fC at ss_cold, differences of 1.59 and 2.72 fC; at ff_hot the NMOS alone still passes the step (3.025 fC, a difference of 0.050 fC), so that corner does not catch it |
| registers_at_once.patch | the active registers take the staged copy on every clock, so a write acts in the middle of a master period | logic_bench: 14 failed checks |

All four were caught in the CI run of 1b5fdb9: s1_width_slip at 35.4 deg
(ss_cold), cal_switch_no_pmos at 2.76 fC (ss_cold), registers_at_once with 14
failed checks, and pre_n_trunk_off_mirror at 0.159 to 0.237 mV.

### Drawn core

The core (C2, Cs and Cd with their switches, the preamplifier, the StrongARM
and the SR latch) is drawn by layout/core.py and signed off on its own with
signoff/donqs_core.toml. It is 104.0 x 184.8 um (19217 um2). The twelve
capacitor units sit in a ring of eighteen dummies whose top plates are tied to
vss:

```
 .   .   .   .   .   .
 .   Cd  Cd  Cd  Cd  .
 .   C2  Cs  C2  Cs  .
 .   Cs  C2  Cs  C2  .
 .   .   .   .   .   .
```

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

![Core layout](doc/core_layout.png)

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS (Magic, netgen) | match |
| Wiring capacitance, extracted | 634.7 fF in all; C2 to Cd 0.051 fF, Cs to Cd 0.029 fF |
| core_decide, extracted: levels 1.5 mV apart, C2 at vdd/2 and vdd/2 + 0.4 V | 4 of 4 at tt, ss_cold and ff_hot |
| core_flip, extracted: flip point with C2 and Cs held, worse of the two levels | +0.042, +0.022 and +0.071 mV at tt, ss_cold and ff_hot (at most 0.1 mV) |
| Planted fault tests/faults/pre_n_trunk_off_mirror.patch | core_flip 0.188, 0.159 and 0.237 mV, caught |

The figures come from `signoff run signoff/donqs_core.toml` on 2026-12-22 at
commit ee2ddb7, and the CI run of 1b5fdb9 gave the same. The core bench drives every phase and its complement through
the phase drivers' pairs and runs in about 8 s at a corner. The flip-point
bench (bench/core_flip.sp) holds C2 and Cs from sources with every switch
open, strobes the latch through the drivers' pair and bisects Cs - C2 to
0.005 mV at each level, in about 21 s at a corner. The fault check runs the
flip-point bench on the patched copy.

### Benches

The table gives the time of one run of each bench inside the CI run of
ed82c6f, from its run folder's first and last file, with eight runs sharing
the eight cores. Every run is single-threaded, so this is close to its CPU
time. Earlier runs of the same bench at tt differed by up to 40% with other
simulations on the machine, so the figures are only a guide.

| Bench | What it runs | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| decide | one master period, five data windows | 1.5 min | 1.4 min | 1.9 min |
| threshold | short master periods of the 1.5 and 3.0 fC searches and one full period | 5.3 min | 4.5 min | 5.1 min |
| spread | the 3.0 fC search for each of 24 mismatch samples | 67 min in all | (tt only) | (tt only) |
| margins | the channel to R + 2 us of the threshold window, then vds and vdsat of every OTA device | 0.2 min (24 samples at each corner, 15 min in all) | 0.2 min | 0.3 min |
| leakage, 3.0 and 1.5 fC | one master period each | 1.4 and 1.5 min | 1.1 and 1.2 min | 1.6 min each |
| leakage, 20 fC | two master periods | 2.8 min | 2.3 min | 3.0 min |
| supply | two master periods, the next threshold window and one data window (pulse in the first, step in the second) | 3.2 min | 2.5 min | 3.4 min |
| history | two master periods | 2.8 min | 2.1 min | 2.9 min |
| noise | two .noise runs and one AC point | under 3 s | under 3 s | under 3 s |
| stability | loop gain of each amplifier in both states | under 3 s | under 3 s | under 3 s |
| startup | supply ramp, 9 us of reset, two data windows | 1.0 min | 0.9 min | 1.1 min |
| top | the threshold window and two data windows at the 20 fC setting | 0.9 min | 0.8 min | 1.1 min |
| model | the block runs, the model's search in Icarus, then the transistor search of the spread bench | 4.1 min | 3.7 min | 4.2 min |
| logic | the sequencer's testbench and reset test around the model, in Icarus | 6 s | (no corners) | (no corners) |
| flow | the stock OpenROAD flow on the sequencer, a gate-level activity run and the timing and power report | 4.8 min of wall time on 2 cores | (no corners) | (no corners) |
| range | the integrator alone, 25 charge steps of up to 200 fC (records/records.toml, not in CI) | not run | 1.3 min (earlier channel) | not run |

## Error budget

`make budget` prints the budget that splits the threshold error at the 3.0 fC
setting. Its droop and settling inputs are the block and channel figures at
tt named in budget/error_budget.py, on the schematic, and its noise inputs
are the noise bench's terms at tt in the CI run of 1b5fdb9. Its
comparator terms come from the drawn core extracted: the sigma from 50 seeds
of the core's block bench at tt (records/comparator_offset.txt) and the
systematic term from the flip-point row's worst corner (0.071 mV at ff_hot).
Its spread figures are the CI run's, and the rest is computed from the sizes.

```
Threshold sigma under mismatch (tt)                fC
comparator offset (preamp and StrongARM)        0.156
injection mismatch of the C2 and Cs switches    0.005
Ccal mismatch                                   0.004
integrator and gain-stage offsets (cancel)      0.000
integrator settling, tail and branch currents   0.000
search resolution (uniform over the bracket)    0.014
total, root sum of squares (limit 0.45)         0.156

spread bench (tt, 24 seeds): 0.150 fC in all
  analog crossing alone 0.008 fC, against 0.006 fC from the analog terms above
  comparator's part 0.149 fC, against 0.156 fC from 50 seeds of the core alone
  not covered by the budget: 0.000 fC

Mean threshold error (worst corner)                    fC
settling of an event against the calibration step   0.004
C2 droop over 40 us                                 0.001
sensor leakage over unequal windows                 0.000
integrator gain against its output level            0.003
systematic comparator offset                        0.004
S1 injection left at the first release              0.009
total, linear (limit 0.4)                           0.022

Noise (tt, 10 pF)                                        fC rms
integrator and gain stage through the quad difference     0.130
gain stage reset sample, difference of the two releases   0.055
kT/C on C2 and Cs                                         0.006
comparator (preamplifier and StrongARM)                   0.013
total, root sum of squares (limit 0.25)                   0.142
shot noise of 1 nA of sensor leakage over both windows, beside the total: 0.044 fC

charge gain at the comparator: 16.0 mV/fC
```

The analog crossings of the spread run of 1b5fdb9 (3.0 fC less the first
trial's V(Cs) - V(C2) over the charge gain) scatter by 0.008 fC, which the
budget's analog terms cover (0.006 fC). The part between the crossing and the
decision is 0.149 fC, and 50 seeds of the comparator alone give 0.156 fC
(95% interval 0.130 to 0.194 fC at the budget's 16 mV/fC), so the budget now
covers the spread. The 1.11 mV that the budget used before came from 10 seeds
of an older netlist. The extracted core's comparator sigma (2.49 mV) is
larger than the schematic core's (1.47 mV) on the same bench, and the cause
is not found (see the design notes).

The noise terms follow the corrected estimate. The gain stage's reset noise
is read at the summing node, which also holds S2's kT/C, carried to vamp by
(C1 + Cp)/Cfb with Cp of 125 to 137 fF, and weighted by the difference of the
two releases, which cancels what is slower than their separation. The
comparator's own noise is a term of its own.

## Using it

The project needs, on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict,
  and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is
  on the pending list.
- ngspice 45 with XSPICE's d_cosim and its Icarus interface (ivlng), Icarus
  Verilog 13 built with libvvp, Python 3 with pytest, and the SKY130 PDK
  (sky130A) under `$PDK_ROOT`.
- Magic with the kit's technology, and a Python with the klayout module in
  `$PYTHON_EXE`, to draw the core.
- OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), with
  OpenROAD and Yosys on the path, for the sequencer's flow.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim and the channel model, copies the kit's buffer cell netlist and draws the core into build/gds/core.gds |
| `make sim` | runs the whole channel at typical and prints its decisions and power |
| `make test` | the CI test: pytest, then `signoff run signoff/donqs_core.toml` and `signoff run signoff/donqs.toml`, then prints signoff/pending |
| `make signoff-core` | signs off the drawn core alone |
| `make layout-png` | renders the core's layout to doc/core_layout.png |
| `make history` | the history bench at tt: +100, -100 and 20 fC at R + 3.0 us and the windows and threshold after them |
| `make ripple` | 10 mV of supply ripple at 100 kHz and 1 MHz, a vcalh step and the supply paths block by block, into records/ripple.txt |
| `make decisions` | the threshold rows at tt, ss_cold and ff_hot and eight spread seeds at tt, with and without the breakpoints at each judged latch, into records/decisions.txt |
| `make comparator-offset` | the core's flip point under mismatch, 50 seeds at tt on the extracted and the schematic core and at ss_cold and ff_hot on the extracted core, into records/comparator_offset.txt |
| `make budget` | prints the error budget |
| `make logic` | the sequencer's self-checking testbench and reset test around the model |
| `make flow` | the stock OpenROAD flow on the sequencer, with its slack, violations and power |
| `make crossings` | each block's shortest bench and the decide bench at the crossings of the ranges, into records/crossings.txt |
| `make mismatch` | the spread bench at ss_cold and ff_hot (24 samples) and at tt (72), one record a run, into records/mismatch_CORNER.txt |
| `make range` | the integrator's output against charge over plus and minus 200 fC at ss_cold and ff_hot, into records/range.txt |
| `make model-transfer`, `model-range`, `model-train`, `model-noise` | the model's records, each with its parameters from block runs at the corner, into records/model_*.txt |
| `make plots` | the datasheet's plots into doc/: noise by corner and the channel's waveform from runs of their own under build/plots, the model's threshold transfer and the mismatch spread from the records, and the core's layout; it installs matplotlib into a venv under build/ |

`.ci/run` installs what is missing and calls `make test`. On a clean clone of
commit 1b5fdb9 with an empty HOME, no FLOW_HOME set (so `.ci/run` took its
default) and a read-only copy of shared/ beside it, on this 8-core machine,
on 2026-12-22, with nothing else running, it ended `SIGNOFF PASS` for the core
(both rows and its fault) and `SIGNOFF PASS` for the channel, all 28 rows and
all three of the channel's faults, and exited 0. It took 29 min 50 s of wall
time and 180.6 minutes of CPU (10672 s of user and 163 s of system time under
`/usr/bin/time -v`), of which the channel's faults took 350 s. That is inside
the 30 minutes the project aims at, with little to spare, and inside the 200
CPU-minutes that keep a 2-core machine within two hours. The 24 spread
samples are the largest part of it. The run of ed82c6f before the core was
redrawn took 28 min 46 s and 169.8 CPU-minutes, and the run of f771db4, which
differed from it only in the supply bench, 30 min 33 s and 183.0
CPU-minutes, so two runs of the same work differ by about 8%. The breakpoints
at each judged latch add about 1 s a decision.

Note that the spread and threshold commands have a 20 minute limit each.
An earlier CI run that shared the cores with 10 record runs from its start
lost the threshold bench at all three corners and eight spread samples to
that limit, so records and CI must not run together.

## Records

Runs too long for CI are make targets. Each writes records/TARGET.txt, whose
first line names the target, with the date, the commit, every result and every
failure. A failed run is written as RUN FAILED with its cause, never as a
figure, and the target then exits non-zero. `RECORD_CORES` (default 2) sets
the cores, and `CASES` narrows a target, for example `make crossings
CASES="--corners ss_hot_lv --benches decide"`. The corners and benches that
only the records use are in records/records.toml, outside signoff/, so that
CI does not run them.

`make crossings` runs stability, noise, the four block benches in
bench/block/ and the decide bench at six corners. Each row of the
specification is marked PASS or FAIL against its limit. A row limited to tt
(power) and the stretch rows are marked INFO.

| Corner | Process | Supply | Temperature | Res and cap |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.9 V | -40 C | high |
| ss_hot_lv | ss | 1.7 V | 85 C | high |
| ff_cold_hv | ff | 1.9 V | -40 C | low |
| ff_hot_lv | ff | 1.7 V | 85 C | low |
| ss_cold_rc_low | ss | 1.7 V | -40 C | low |
| ff_hot_rc_high | ff | 1.9 V | 85 C | high |

The first four keep the passives that the locked corners pair with each
process. The last two are ss_cold and ff_hot with only the passives flipped,
so a difference from the locked corner comes from the passives alone. They
keep the supply and temperature of the locked corner because those are
already the worst ends for that process (ss at 1.7 V and -40 C for headroom
and speed, ff at 1.9 V and 85 C for leakage and power).

`make mismatch` runs the spread bench with `signoff sim --samples N`, whose
samples are seeds 1 to N, and writes one record a run,
records/mismatch_CORNER.txt. `--runs CORNER:N:DRAW` passes `--seed DRAW`, whose
samples are seeds DRAW x 10000 + 1 on, another draw that shares no seed with
the row's. The script always passes `-j`, because signoff uses every core
without it. Each record lists every sample's threshold, the mean, sigma,
minimum and maximum, and names any sample more than 3 sigma from the mean. A
run of 72 at tt also gives seeds 1 to 24, the row's samples, and 25 to 72
apart.

`make range` runs bench/range.sp, the integrator alone with its bias, the gain
stage held in reset as its load, the core and the phase drivers. Each of 25
charges from -200 to +200 fC is its own transient: master reset, release,
one step through the sensor's injection capacitor, and vint 2 us later. The
record gives vint against charge, the gain within 10 fC of zero and the worst
deviation from the least-squares line. The model can take its gain curve from
it.

The records in records/ were made on 2026-12-22 with the drawn core
extracted (capacitance only) and the other blocks as schematics. The
crossings, ripple and model transfer records were made on the channel with
five data windows, the held vmid, the gain stage's new bias and clamp and the
vpre pull-up. The mismatch, range and other model records are older and were
not made again; they describe the channel before those changes.

`make crossings` (records/crossings.txt, commit a68eb97 with uncommitted
changes to the README and datasheet only) found no failure. At all six
crossings the decide bench got 3 of 3, noise stayed at or below 0.173 fC
(ss_hot_lv) against the 0.25 fC row, and the integrator's phase margin stayed
at or above 65.7 degrees (ss_cold_rc_low), so the 65 degree project target
holds there too. The gain stage's margin was at least 79.7 degrees. Power,
whose row applies at tt only, reached 367.6 uW at ff_cold_hv and 366.0 uW at
ff_hot_rc_high. The noise stretch row is missed at ss_hot_lv (0.173 fC),
ff_hot_lv (0.169 fC) and ff_hot_rc_high (0.157 fC).

`make decisions` (records/decisions.txt, commit 25eb4fb, the cross-coupled
drawing) gives the same errors both ways to 0.0001 fC at every corner, and
seven of eight spread seeds the same threshold. Seed 8 moved from 3.094 to
3.066 fC, about half of the search's 0.05 fC bracket.

`make comparator-offset` (records/comparator_offset.txt, commit c3c85bf)
gives the core's flip point a sigma of 2.49 mV at tt, 1.86 mV at ss_cold and
3.38 mV at ff_hot on the extracted core and 1.47 mV at tt on the schematic
core, 50 seeds each, bisected to 0.016 mV at vamp.

`make ripple` (records/ripple.txt, commit a68eb97) runs one master period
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

`make mismatch` was run at ss_cold and ff_hot with 24 seeds each
(records/mismatch_ss_cold.txt and records/mismatch_ff_hot.txt, commit
15ad5d4). The 3.0 fC threshold has a sigma of 0.090 fC at ss_cold (mean
2.98 fC, 2.76 to 3.14 fC) and 0.119 fC at ff_hot (mean 2.93 fC, 2.68 to
3.14 fC), and no sample lies more than 3 sigma from its mean.

At tt, `make mismatch CASES="--runs tt:72"` (records/mismatch_tt.txt, commit
81cae1b, 2026-12-22, run alone on the machine, 80 minutes of wall time on
eight cores) gives seeds 1 to 24 at 0.1026 fC sigma (mean 2.972 fC, 2.725 to
3.141 fC), the 0.103 fC of the CI spread run of 15ad5d4, and the 48 tail
samples, seeds 25 to 72, at 0.122 fC sigma (mean 2.983 fC, 2.725 fC at
seed 37 to 3.266 fC at seed 40). All 72 together give 0.116 fC. No sample
of either set lies more than 3 sigma from its mean, so the tail shows no
second outlier like the former seed 9; the highest of the 72, seed 40, lies
2.5 sigma above their mean.

`make range` (records/range.txt) gives -1.762 mV/fC at vint near zero at
ss_cold and -2.247 mV/fC at ff_hot. Over plus and minus 200 fC the integrator
stays within 0.172 mV (0.098 fC) of a straight line at ss_cold and within
1.29 mV (0.575 fC, 0.29% of full scale, at -200 fC) at ff_hot.

### Records on the model

Four targets run the real-number model (model/donqs_channel.sv) around the
sequencer, each with its parameters from the block runs of bench/model.py at
the corner (`bench/model.py parameters`, a bench of records/records.toml).
Their figures come from the model, whose blocks were run with the drawn core
extracted and the other blocks as schematics.

- `make model-transfer` (records/model_transfer.txt, commit e8efeb9) searches
  the threshold at settings from 1.5 to 20 fC at tt, ss_cold and ff_hot. It
  stays 1.3% to 5% below Ccal x step, 0.40 to 0.61 fC low at the 20 fC
  setting, because the calibration step has only 1.5 us to settle before the
  sample. On transistors the top bench decides 0.95 and 1.05 of the 20 fC
  threshold right at every corner, which that shortfall leaves room for.
- `make model-range` (records/model_range.txt, commit 964bba0) holds the
  model's straight-line integrator against the transistor range record. They
  differ by at most 0.21 fC at ss_cold and 0.44 fC at ff_hot, where the
  transistors bend at plus and minus 200 fC.
- `make model-train` (records/model_train.txt, commit 0dc37f8) runs a seeded
  Poisson packet train of 30600 data windows at 1, 10 and 100 kHz at tt. Every
  wrong decision in a window that no packet outside the accepted intervals
  could reach lies within 0.2 fC of the threshold, and 59% to 73% of the
  packets land outside the accepted intervals.
- `make model-noise` (records/model_noise.txt) gives the error rate 0.5 fC
  either side of the threshold with seeded Gaussian noise at each decision,
  sized from the noise bench run at the corner in the same target (commit
  7816fb4): 3.3e-4 at tt and ss_cold and 2.0e-3 at ff_hot, against 3.6e-4,
  3.6e-4 and 1.4e-3 for Gaussian noise of the same rms. Each rate rests on
  1 to 6 wrong decisions out of 3000, so it is known only to within a factor
  of about two, and the run was not lengthened. The noise is an estimate, as
  the noise bench's figure is.

## Sequence

One clock is 100 ns. A master period starts with 1.2 us of reset (S1 for
1.0 us, mr_ref for 0.8 us), then runs one threshold window and five data
windows of 8.0 us each, 49.2 us in all. In every window the gain stage is
held in reset for 1.8 us, released at R, and sampled at R + 6.0 us. The
comparator is strobed at R + 6.1 us, and hit is registered at R + 6.3 us with
valid high for one clock. Events are accepted from R to R + 3.0 us of each
data window. The calibration step comes at R + 3.0 us in the threshold window,
so it has 3.0 us to settle before the sample, and is removed at the next
master reset. vhold and the gain stage's reference (vmid_held) are sampled
from the vdd/2 divider while mr_ref is high and held through the period.

These are the reset values of the sequencer's registers, which firmware can
change through a synchronous write port (write_enable, address, write_data,
with read_data and a refused flag). A write goes into a staged copy and takes
effect at the start of the next master period, so every data window runs with
the timing that the period's threshold window had. A write is refused, and
refused raised, when its value is out of range or when it would put the
calibration step less than 2.5 us before the sample or the master period over
50 us. The table below gives the registers; the datasheet describes each
write, and the sequencer's section of the design notes gives the reasons for
the ranges.

| Address | Register | Reset | Legal |
|---|---|---|---|
| 0 | data windows | 5 | 1 to 5 |
| 1 | release to sample, clocks | 60 | 55 to 120 |
| 2 | release to calibration step, clocks | 30 | 30 to 95 |
| 3 | gain-stage reset before each release, clocks | 18 | 18 to 100 |
| 4 | calibration enable (bit 0) | 1 | 0 or 1 |
| 5 | hit counter (read), clear (write 0) | 0 | 0 |

## Programming the threshold

The threshold charge is Ccal x (vcalh - vcall), with Ccal = 25 fF, so 3.0 fC
needs a 0.12 V step and 20 fC a 0.8 V step. vcalh must be held fixed and the
threshold programmed through vcall. The benches hold vcalh at 1.25 V, which
leaves vcall at 0.45 V for the 20 fC setting and keeps it inside the rails at
1.7 V. Ccal's bottom plate sits on vcalh through every data window and
on vcall only during the master reset, so a change of vcall takes effect at
the next master period and injects nothing, while a change of vcalh during a
data window would be read as an event of Ccal times the change, 0.025 fC
per mV at tt (0.029 at ss_cold and 0.021 at ff_hot, from the vcalh step of
`make ripple`). vcalh therefore needs the quiet of the threshold it sets, for
example 0.4 mV for 0.01 fC. A vcall change during the first 3.0 us of the
threshold window moves that period's threshold. The decide bench moves vcall
by 0.1 V during a judged data window.

Ccal follows the kit's capacitor corner. It is 25.06 fF at tt, 29.47 fF at
ss_cold (cap high) and 21.13 fF at ff_hot (cap low), so a fixed 0.12 V step
means 3.54 fC at ss_cold and 2.54 fC at ff_hot. A bench that means a given
threshold therefore sets its step from Ccal at the corner. `make` writes a
lone copy of the integrator's xccal instance into build/bench/ccal.spice, and
bench/stimulus.spice places it. The decide, leakage, startup, history and
supply decks read its value before their transient and alter the step on vcall to give
3.0 fC (or the leakage deck's setting), and the top deck sets its injection capacitor to it, so its inputs are
0.95 and 1.05 of Ccal x 0.8 V. The threshold and spread benches read the same
copy in an AC run. The decks can't use an AC run with alterparam and reset,
because the sequencer's VVP runs only once in an ngspice process. A pytest
checks that the value they read equals the AC run's at three corners, and
`make` fails if the integrator holds no single Ccal instance.

## Limitations

- An event is guaranteed only between R and R + 3.0 us of a data window. An
  event inside the threshold window moves that period's threshold. An event
  after R + 3.0 us, during the gain stage's reset or during the master reset
  is not guaranteed, and a large one after the sample may be reported, reduced,
  in the next window.
- The clock must run. A stopped clock lengthens a window and adds leakage,
  and that window's decision is not guaranteed.
- Only the reset values of the registers are simulated on transistors. The
  other settings are checked on the model.
- rst_n must stay low for at least 9 us after vdd and iref reach their
  levels, so that the bias taps and the integrator settle in reset.
- With no iref the comparator still latches its own offset and valid keeps
  pulsing. With vcalh below vcall every window is a hit.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: integrator, gain8, core, bias, drivers, and the channel that joins them |
| rtl/ | the sequencer in SystemVerilog, with its register interface |
| model/ | the real-number model of the channel in SystemVerilog |
| tb/ | the sequencer's testbench, reset test and the flow's activity run |
| flow/ | the stock OpenROAD flow's design configuration, constraints and report script |
| bench/ | the benches, the model's block decks and testbench, the sensor model, the bench drive and the d_cosim wrapper |
| budget/ | the error budget |
| layout/ | the core's layout script, the Magic script that draws its devices, and the PNG renderer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet with its plots, the design review table and the design notes |
| tests/ | pytest for the project's measurement code, with its inputs in tests/cases, and the planted faults in tests/faults |
| records/ | the records of runs too long for CI, with the configuration of their corners |
| tools/ | the kit cell copy, the record targets' scripts and the datasheet's plots |
