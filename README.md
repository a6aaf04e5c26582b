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
 10 pF, 1 nA                     OTA1 ------+---- vint --+-- CL 3p
               vhold -----------(+)                     |
      (Cref, tied to vmid by mr_ref)                  C1 2p   Cfb 0.25p, S2 (gsr)
                                                        |  +----||----+
                                                        +--+--(-)     |
                                               vmid --------(+) OTA2 +---- vamp
 vamp --TG (sthr)--+-- C2 1p
                   +------------------> preamp --> StrongARM --> SR latch --> dec
 vamp --TG (ssig)--+-- Cs 1p                  ^
                   +--------------------------+
 vamp --TG (sdum)----- Cd 1p   (C2, Cs and Cd precharge to vpre before each window)
 clk, rst_n, dec --> sequencer --> phase drivers --> every switch
 iref --> bias (cascode mirrors, vmid and vpre taps) --> every block
```

## Results

Every figure below is from the schematic (no layout is extracted yet), from
the run named beside it, with the command `signoff sim signoff/donqs.toml
BENCH --corner CORNER` on the committed sources. RESULTS_TABLE

## Using it

The project needs, on the machine:

- `signoff`, the project's sign-off command. Its last line is the verdict,
  and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is
  on the pending list.
- ngspice 45 with XSPICE's d_cosim and its Icarus interface (ivlng), Icarus
  Verilog 13 built with libvvp, Python 3 with pytest, and the SKY130 PDK
  (sky130A) under `$PDK_ROOT`.

| Command | What it does |
|---|---|
| `make` | builds the sequencer for d_cosim and copies the kit's buffer cell netlist into build/ |
| `make sim` | runs the whole channel at typical and prints its decisions and power |
| `make test` | the CI test: pytest, then `signoff run signoff/donqs.toml`, then prints signoff/pending |
| `make history` | two master periods with a 20 fC event ahead of the next threshold window |
| `make budget` | prints the error budget |

`.ci/run` installs what is missing and calls `make test`.

## Sequence

One clock is 100 ns. A master period starts with 1.2 us of reset (S1 for
1.0 us, mr_ref for 0.8 us), then runs one threshold window and six data
windows of 6.5 us each, 46.7 us in all. In every window the gain stage is
held in reset for 1.8 us, released at R, and sampled at R + 4.5 us. The
comparator is strobed at R + 4.6 us, and hit is registered at R + 4.8 us with
valid high for one clock. Events are accepted from R to R + 3.0 us of each
data window. The calibration step comes at R + 3.0 us in the threshold window
and is removed at the next master reset.

## Programming the threshold

The threshold charge is Ccal x (vcalh - vcall), with Ccal = 25 fF, so 3.0 fC
needs a 0.12 V step. vcalh must be held fixed and the threshold programmed
through vcall. Ccal's bottom plate sits on vcalh through every data window and
on vcall only during the master reset, so a change of vcall takes effect at
the next master period and injects nothing, while a change of vcalh during a
data window would be read as an event of Ccal times the change. A vcall
change during the first 3.0 us of the threshold window moves that period's
threshold. The decide bench moves vcall by 0.1 V during a judged data window.

## Limitations

- An event is guaranteed only between R and R + 3.0 us of a data window. An
  event inside the threshold window moves that period's threshold. An event
  after R + 3.0 us, during the gain stage's reset or during the master reset
  is not guaranteed, and a large one after the sample may be reported, reduced,
  in the next window.
- The clock must run. A stopped clock lengthens a window and adds leakage.
- With no iref the comparator still latches its own offset and valid keeps
  pulsing. With vcalh below vcall every window is a hit.

## Files

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block: integrator, gain8, core, bias, drivers, and the channel that joins them |
| rtl/ | the sequencer in SystemVerilog |
| bench/ | the benches, the sensor model, the bench drive and the d_cosim wrapper |
| budget/ | the error budget |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
| tests/ | pytest for the project's measurement code, with its inputs in tests/cases |
