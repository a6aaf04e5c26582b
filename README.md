# Donqs

Donqs is a charge-threshold front end for a microcontroller's sensing
peripheral, on SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C). It decides
whether a charge packet from a 10 pF sensor exceeds a programmed threshold of
1.5 to 20 fC. The threshold is set by injecting a known charge through an
on-chip calibration capacitor (Ccal = 25 fF), so the threshold charge is
Ccal x (vcalh - vcall).

The channel uses quad correlated sampling with randomly timed events. A charge
integrator holds every packet until a master reset, up to plus or minus 200 fC
of events, sensor leakage and calibration charge in one master period. A
gain-of-eight stage behind a coupling capacitor is reset before every window,
so it only sees what the integrator gained since its release. In the threshold
window the calibration charge is injected and the result is stored on C2. In
each data window the signal is stored on Cs after exactly the same time from
release, and a comparator decides whether Cs lies above C2. Both windows
integrate the same leakage and see the same reset injection, so both cancel,
together with the amplifiers' offsets. The scheme is the one described in
"Studies of the LBL CMOS Integrated Amplifier/Discriminator for Randomly Timed
Inputs from Fixed Target Experiments" (section III), with the windows counted
by an on-chip sequencer.

```
                 Ccal 25f       Cf 0.65p, S1 (mr)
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
commit 4967aad on 2026-12-24, in which `signoff run signoff/donqs.toml` ran
each bench at each corner and ended `SIGNOFF PASS`. The CI run of 14790dc,
whose changes from 4967aad are to documents only, gave the same figures.
The core (C2, Cs, Cd,
their switches and the comparator) is its drawn layout, extracted with
capacitance only. The integrator, gain stage, bias and phase drivers are
schematics, with the channel's estimated wire loads on vint, vamp, vmid and
vpre. The limits are the specification's, except the rows marked as the
project's.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| Inputs of 0, 1.5 and 4.5 fC against 3.0 fC decided right | 3 of 3 | 3 | 3 | 3 | decide |
| Mean threshold error at 1.5 fC | within 0.4 fC | +0.035 fC | +0.057 fC | +0.028 fC | threshold |
| Mean threshold error at 3.0 fC | within 0.4 fC | +0.035 fC | +0.057 fC | +0.029 fC | threshold |
| Mean threshold error at 20 fC (project row) | within 0.4 fC | +0.036 fC | +0.020 fC | +0.046 fC | leakage |
| Threshold sigma under mismatch, 24 fixed seeds | at most 0.45 fC (stretch 0.3) | 0.196 fC | (tt only) | (tt only) | spread |
| Input-referred noise, estimate from .noise | at most 0.25 fC (stretch 0.15) | 0.159 fC | 0.135 fC | 0.186 fC | noise |
| Threshold shift, 1 nA, event 0 to 3 us after release, 3.0 fC | at most 0.15 fC | 0.0004 fC | 0.001 fC | 0.002 fC | leakage |
| The same at 1.5 fC (project row) | at most 0.15 fC | 0.0004 fC | 0.001 fC | 0.002 fC | leakage |
| The same at 20 fC, window position taken out (project row) | at most 0.15 fC | 0.003 fC | 0.002 fC | 0.004 fC | leakage |
| Threshold shift from a 10 mV supply step at R + 1.5 us (project row) | at most 0.1 fC | 0.052 fC | 0.013 fC | 0.086 fC | supply |
| Threshold shift from a 10 mV supply pulse inside a window (project row) | at most 0.1 fC | 0.043 fC | 0.075 fC | 0.049 fC | supply |
| Shift after +100, -100 and 20 fC at R + 3.0 us (project row) | at most 0.1 fC | 0.037 fC | 0.006 fC | 0.042 fC | history |
| 4.5, 1.5 and 4.5 fC decided right with -198.5, -189 and +199 fC on the integrator (project row) | 3 of 3 | 3 | 3 | 3 | held |
| The same at 1.7 V and 85 C (project row) | 3 of 3 | 3 | (tt and ff only) | 3 | held |
| Supply power, with 20 uW budgeted for the sequencer | at most 360 uW at tt | 339.8 uW | (tt only) | (tt only) | decide |
| Integrator phase margin, worst state | at least 60 deg | 79.6 deg | 67.2 deg | 80.9 deg | stability |
| Gain stage phase margin, worst state | at least 60 deg | 86.2 deg | 80.6 deg | 86.4 deg | stability |
| First two data windows right after a cold start | 1 | 1 | 1 | 1 | startup |
| 0.95 and 1.05 of the threshold at the 20 fC setting decided right (project row) | 2 of 2 | 2 | 2 | 2 | top |
| Register port at 10.1 MHz: read-backs, refused, phase edges of two periods and decisions at the written setting (project row) | 13 of 13 | 13 | 13 | 13 | registers |
| Threshold shift, event at R against R + cal_step, at the register rule's edge and 10.1 MHz, 20 fC (project row) | at most 0.15 fC | 0.018 fC | 0.010 fC | 0.021 fC | registers |
| Calibration charge at the 0.8 V step against Ccal x step (project row) | within 0.4 fC | -0.00002 fC | -0.0001 fC | -0.00003 fC | cal_charge |
| Smallest vds - vdsat of the OTA devices (project row) | at least 50 mV | 102.6 mV | 88.5 mV | 76.2 mV | margins |
| The same, in every one of 24 fixed seeds (project row) | at least 50 mV | 90.1 mV | 74.6 mV | 65.0 mV | margins |
| Model threshold against transistors at 3.0 fC | at most 0.2 fC | 0.033 fC | 0.060 fC | 0.021 fC | model |
| Failed checks of the sequencer's testbench and reset test | 0 | 0 | (once) | (once) | logic |
| Outputs unknown after reset, Icarus | 0 | 0 | (once) | (once) | logic |
| Routing and antenna violations of the routed sequencer | 0 | 0 | (once) | (once) | flow |
| Worst setup slack at 99 ns, ss_100C_1v60 and ff_n40C_1v95 Liberty, 5% derate | at least 0 | 55.311 ns | (once) | (once) | flow |
| Worst hold slack, the same | at least 0 | 0.094 ns | (once) | (once) | flow |
| Worst recovery and removal slack of the synchronised reset (project rows) | at least 0 | 96.329 and 0.094 ns | (once) | (once) | flow |
| Unclocked registers, unconstrained endpoints, slew, capacitance and fanout violators (project rows) | 0 each | 0, 0, 0, 0, 0 | (once) | (once) | flow |
| Pins whose activity came from the gate-level run (project row) | at least 95% | 100% | (once) | (once) | flow |
| Sequencer power at 10 MHz, typical Liberty (project row) | at most 20 uW | 18.8 uW | (once) | (once) | flow |

Typ and the corners are defined in the datasheet, which also gives every
figure with its conditions. The model row compares the real-number model with
the transistors, and the logic and flow rows run once, in Icarus and in the
stock OpenROAD flow, which times its own slow and fast corners. The held rows
load the integrator to within 2 fC of each end of its plus and minus 200 fC
range in one master period and judge packets against the 3.0 fC setting
there, at the three corners and at tt and ff at 1.7 V and 85 C. Their
threshold-error rows are signed off too, but they judge only windows that
follow the bench's own clipped loading windows, so no threshold error near
the ends of the range is given here. The noise stretch row (0.15 fC) is
missed at tt and ff_hot and stays on the pending list.

doc/datasheet.rst is the document to integrate Donqs from: pins, clock,
reset and register timing with a timing diagram, the register map, how to
program and check the threshold, the characteristics, what is drawn, the
routing rules near the core and the limitations. doc/design_notes.rst keeps
the design's history, how the benches judge it, the planted faults, the error
budget and the records. doc/design_review.rst lists the failing cases found
in review and the run that covers each.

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
| `make test` | the CI test: pytest, then `signoff run signoff/donqs_core.toml` and `signoff run signoff/donqs.toml`, then prints signoff/pending |

The Makefile's other targets run single benches, the records and the
datasheet's plots, and the design notes describe them.

`.ci/run` installs what is missing and calls `make test`. On a clean clone of
commit 14790dc with an empty HOME, no FLOW_HOME set (so `.ci/run` took its
default) and a read-only copy of shared/ beside it, on this 8-core machine,
on 2026-12-24, with nothing else running, it ended `SIGNOFF PASS` for the core
(both rows and its fault) and `SIGNOFF PASS` for the channel, every row and
all nine of the channel's faults, and exited 0. It took 25 min 53 s of wall
time and 194.4 minutes of CPU (11505 s of user and 159 s of system time under
`/usr/bin/time -v`), inside the 30 minutes the project aims at and the 200
CPU-minutes that keep a 2-core machine within two hours, with 5.6
CPU-minutes to spare. The same benches took 188.8 CPU-minutes in the CI run
of 4967aad on the same machine. The 24 spread
samples are the largest part of it. Records and CI must not share the
machine, because the threshold command has a 30 minute limit and the spread
command a 20 minute limit for each run.

signoff/pending lists what is not met yet, and `make test` prints it.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: integrator, gain8, core, bias, drivers, and the channel that joins them |
| rtl/ | the sequencer in SystemVerilog, with its register interface |
| model/ | the real-number model of the channel in SystemVerilog |
| tb/ | the sequencer's testbench, reset test, the flow's activity run and the timing diagram's run |
| flow/ | the stock OpenROAD flow's design configuration, constraints and report script |
| bench/ | the benches, the model's block decks and testbench, the sensor model, the bench drive and the d_cosim wrapper |
| budget/ | the error budget |
| layout/ | the core's layout script, the Magic script that draws its devices, and the PNG renderer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the datasheet with its plots, the design review table and the design notes |
| tests/ | pytest for the project's measurement code, with its inputs in tests/cases, and the planted faults in tests/faults |
| records/ | the records of runs too long for CI, with the configuration of their corners |
| tools/ | the kit cell copy, the record targets' scripts and the datasheet's plots |
