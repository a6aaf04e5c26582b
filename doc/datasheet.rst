Donqs datasheet
===============

Donqs is a charge-threshold front end for one sensing channel of a
microcontroller, on SKY130 at 1.8 V (1.7 to 1.9 V, -40 to 85 C). It decides
whether a charge packet from a 10 pF sensor exceeds a programmed threshold of
1.5 to 20 fC and reports each decision on ``hit`` with a ``valid`` strobe. The
threshold is a calibration charge, Ccal x (vcalh - vcall) with Ccal = 25 fF on
chip, and every figure below is untrimmed.

The channel uses quad correlated sampling. A charge integrator holds every
packet until a master reset. A gain-of-eight stage behind a coupling
capacitor is reset before every window and released at R, so it only sees
what the integrator gained since R. In the threshold window the calibration
charge is injected and the gain stage's output is stored on C2. In each data
window the output is stored on Cs the same number of clocks after R, and a
comparator decides whether Cs lies above C2. Both windows integrate the same
sensor leakage and see the same reset injection and amplifier offsets, so
these cancel. An on-chip sequencer counts the windows from the clock, and a
small register file sets their timing. The block diagram is in the README.

Pins
----

===============  =========  =======  =======================================================
Pin              Direction  Kind     Function
===============  =========  =======  =======================================================
vdd, vss         supply              1.7 to 1.9 V
in               in/out     analog   sensor electrode, held near vdd/2 by the integrator
iref             in         analog   5 uA reference current, sunk by the bias block
vcalh            in         analog   upper calibration level, held fixed (1.25 V typical)
vcall            in         analog   lower calibration level, programs the threshold
clk              in         digital  9.9 to 10.1 MHz, must run continuously
rst_n            in         digital  reset, active low, asserted asynchronously
write_enable     in         digital  writes write_data to address on the rising clock edge
address[2:0]     in         digital  register address, for writes and reads
write_data[7:0]  in         digital  value to write
read_data[7:0]   out        digital  staged value of the register at address
refused          out        digital  high after a refused write, until the next accepted one
hit              out        digital  decision of the last data window, high above threshold
valid            out        digital  high for one clock when hit is updated
===============  =========  =======  =======================================================

The digital pins are at the core supply (vdd). In the benches clk, rst_n, hit
and valid pass the kit's sky130_fd_sc_hd buf_2 between the pin and the
sequencer, and the register port meets the sequencer's bridges directly. The
analog pins carry no ESD structure and are meant for on-chip connection only.

Clock, reset and register port timing
-------------------------------------

Every register of the sequencer takes the rising edge of clk. The clock may
lie anywhere from 9.9 to 10.1 MHz. The register rule keeps the master period
within 495 clocks, which is 50.0 us at 9.9 MHz, and the 2.5 us that the
calibration step is given to settle is judged at 10.1 MHz (clock period
99 ns). The flow times the sequencer at a 99.0 ns clock with 50% duty.

rst_n resets every register at once when it goes low. Its release passes a
two-flop synchroniser, which lets the sequencer out of reset just after the
second rising edge of clk that sees rst_n high, and the first master period
starts on the third. The first R comes 32 clocks after the first rising edge
that sees rst_n high (3.2 us). rst_n needs no timing against clk. rst_n must stay low for at least
9 us after vdd and iref reach their levels, so that the bias taps and the
integrator settle in reset. While rst_n is low, mr, mr_ref, gsr, pre2 and pres
are high, every other phase, hit, valid and refused are low, and every
register reads its reset value.

The register port is synchronous to clk. The flow times its inputs as
arriving 19.8 ns after a rising edge (20% of the 99 ns clock) and its outputs
as needed 19.8 ns before the next one, so write_enable, address and
write_data must come from registers on the same clock with no more than that
delay. read_data follows address and the staged registers combinationally
and is valid at the next rising edge after address changes. refused, hit and
valid are registered and change just after a rising edge.

===============================================  ==================  ==========================
Parameter                                        Value               Source
===============================================  ==================  ==========================
clk frequency                                    9.9 to 10.1 MHz     register rule and settling
rst_n low after vdd and iref settle              at least 9 us       startup bench
rst_n release to the sequencer leaving reset     2 clocks            two-flop synchroniser
Port inputs settled after a rising edge of clk   at most 19.8 ns     flow constraint
Outputs needed before the next rising edge       19.8 ns             flow constraint
An accepted write acts                           next master period  register staging
===============================================  ==================  ==========================

Timing diagram
--------------

The diagram comes from an Icarus run of the sequencer at its reset values
(tb/diagram_tb.sv, ``make plots``), with the comparator's decision set high in
data windows 1 and 3. The top panel shows one master period, the middle ones
the reset release with the clock and one data window, and the bottom ones the
sample, strobe and decision of that window and three register writes. The
commit it was made on is in its title.

.. image:: sequencer_timing.png

At the reset values one clock is 100 ns and a master period is 492 clocks:
1.2 us of setup, then one threshold window and five data windows of 80 clocks
each. Each window begins with 1.8 us of gain-stage reset (gsr) and releases it
at R. Times below are from R of the window they belong to.

==========  ==========================  ==================================================
Phase       Switch                      Timing
==========  ==========================  ==================================================
mr          S1 across Cf                first 10 clocks of the master period
mr_ref      Cref and the gain stage's   first 8 clocks of the master period
            reference hold to vmid
gsr         S2 across Cfb               reset_len clocks before every R (from the start of
                                        the master period before the threshold window)
pre2, pres  C2, and Cs with Cd, to      from the start of each window to R - 2 clocks (pre2
            vpre                        only in the threshold window)
sthr        C2 to vamp                  threshold window, R - 1 clock to R + sample
ssig        Cs to vamp                  every window, R - 1 clock to R + sample
sdum        Cd to vamp                  data windows, with ssig
cal         Ccal to vcalh               from R + cal_step of the threshold window to the
                                        next mr
latch       StrongARM clock             data windows, R + sample + 1 clock, one clock long
hit, valid  outputs                     registered 2 clocks after latch rises, valid high
                                        for one clock
==========  ==========================  ==================================================

Events are accepted from R to R + cal_step of each data window, 0 to 3.0 us
at the reset values.

Registers
---------

A write sets refused high or low on the rising edge at which write_enable is
high. An accepted write goes into a staged copy, and the whole staged copy
takes effect at the start of the next master period, so a period's data
windows always run with the timing of its threshold window. Exactly, a write
accepted on the rising edge at which mr rises, or earlier, acts from the
period that this edge starts, and a later one from the period after. A read returns
the staged value, which is what the next period will use. The hit counter is
the exception. It is a status that firmware reads and then clears, so a clear
acts at once.

=======  ==========  =====  =========  ======================================================
Address  Register    Reset  Legal      Function
=======  ==========  =====  =========  ======================================================
0        windows     5      1 to 5     data windows in a master period
1        sample      60     55 to 120  R to the sample, in clocks
2        cal_step    30     30 to 95   R to the calibration step in the threshold window,
                                       in clocks, and the end of the event span
3        reset_len   18     18 to 100  gain-stage reset before every R, in clocks
4        control     1      0 or 1     bit 0 enables the calibration step
5        hits        0      write 0    data windows that ended in a hit since the last
                                       clear, stopping at 255; a write of 0 clears it
6, 7     (none)      0      none       a write is refused, a read gives 0
=======  ==========  =====  =========  ======================================================

A window is reset_len + sample + 2 clocks long, and a master period is
12 + (windows + 1) x (reset_len + sample + 2) clocks. A write is refused when
its value is out of its range (a value with bits above the field, such as
windows = 9, is refused, not truncated), or when, together with the other
staged registers, it would put the calibration step less than 25 clocks
before the sample or the master period over 495 clocks. refused then stays
high until the next accepted write, and the staged copy keeps its value.
Because each write is checked against the staged copy, a change that passes
through an illegal combination must be written in a legal order. For example,
going from 3 windows with sample 100 back to 5 windows needs sample written
before windows.

The largest legal slot (reset_len + sample + 2) for each window count follows
from the 495 clocks.

=======  ====================  ==========================================
windows  largest slot, clocks  example at the limit
=======  ====================  ==========================================
1        241                   reset_len 100, sample 120 (222 clocks)
2        161                   reset_len 39, sample 120
3        120                   reset_len 18, sample 100
4        96                    reset_len 18, sample 76
5        80                    reset_len 18, sample 60 (the reset values)
=======  ====================  ==========================================

Programming and checking the threshold
--------------------------------------

The threshold charge is Ccal x (vcalh - vcall). vcalh must be held fixed and
the threshold programmed through vcall, for example vcall = vcalh - 0.12 V for
3.0 fC and vcalh - 0.8 V for 20 fC. With vcalh at 1.25 V, the 20 fC setting
leaves vcall at 0.45 V, inside the rails at 1.7 V.

Ccal's bottom plate sits on vcall only during the master reset and on vcalh
through every data window. A change of vcall therefore takes effect at the
next master period and injects nothing, while a change of vcalh during a data
window is read as an event of Ccal times the change, 0.025 fC per mV at tt
(0.029 at ss_cold, 0.021 at ff_hot). vcalh therefore needs the quiet of the
threshold it sets, for example 0.4 mV for 0.01 fC. A vcall change during the
first cal_step clocks of the threshold window moves that period's threshold.

Ccal follows the kit's capacitor corner, so a fixed step gives a different
threshold at each corner:

=======  ========  =============================  ==============================
Corner   Ccal      threshold for a 0.12 V step    threshold for a 0.8 V step
=======  ========  =============================  ==============================
tt       25.06 fF  3.01 fC                        20.05 fC
ss_cold  29.47 fF  3.54 fC                        23.57 fC
ff_hot   21.13 fF  2.54 fC                        16.90 fC
=======  ========  =============================  ==============================

The Ccal values are those that the benches read from the integrator's netlist
at each corner. Where an absolute threshold matters, the step must follow the
capacitor corner, as the benches' step does.

A typical start-up:

1. Hold rst_n low while vdd, iref, vcalh and vcall settle, and at least 9 us
   after they do. Keep clk running.
2. Release rst_n. The channel runs at the reset values (five data windows,
   sample 60, cal_step 30) with the threshold set by vcall.
3. To change the timing, write each register in a legal order with
   write_enable high for one clock, read it back on read_data and check that
   refused is low. The new timing acts from the next master period.
4. Write 0 to hits to clear the counter. From then on, each rising edge at
   which valid is high carries a new hit, and hits counts them.

A quiet sensor must give no hits, so reading hits over many master periods
with no sensor activity checks the programmed threshold against noise and
offset. The noise estimate (0.186 fC at worst, ff_hot) and the threshold's
spread under mismatch (0.196 fC at tt) add to 0.27 fC rms, so the 1.5 fC
setting, with its smallest mean error (+0.028 fC), lies about 5.6 sigma above
a quiet input. The model's records give the error rate 0.5 fC either side of
the threshold (below).

Characteristics
---------------

The figures come from the CI run of 4967aad on 2026-12-24, in which
``signoff run`` ran each bench at each corner and ended ``SIGNOFF PASS``.
The CI run of 14790dc, with documents changed only, gave the same figures.
The core (C2, Cs, Cd, their switches and the comparator) is its drawn
layout, extracted with capacitance only, and the integrator, gain stage, bias
and phase drivers are schematics. The model row compares the real-number model
with those transistors, and the sequencer rows come from Icarus and from the
routed sequencer. Typ is tt, and Min and Max are taken over tt, ss_cold (ss,
1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 85 C,
resistors and capacitors low). The limits are the specification's, except
the ones marked as the project's.

=====================================================  ========  =============  ========  ====================  ==========
Parameter                                              Min       Typ            Max       Limit                 Bench
=====================================================  ========  =============  ========  ====================  ==========
0, 1.5 and 4.5 fC against 3.0 fC, decided right        3 of 3    3 of 3         3 of 3    3 of 3                decide
Mean threshold error at the 1.5 fC setting (fC)        +0.028    +0.035         +0.057    within 0.4            threshold
Mean threshold error at the 3.0 fC setting (fC)        +0.029    +0.035         +0.057    within 0.4            threshold
Mean threshold error at the 20 fC setting (fC)         +0.020    +0.036         +0.046    within 0.4 (proj.)    leakage
Threshold sigma under mismatch, 24 seeds (fC)                    0.196                    at most 0.45          spread
Input-referred noise, estimate from .noise (fC rms)    0.135     0.159          0.186     at most 0.25          noise
Threshold shift, event 0 to 3 us after R, 3.0 fC (fC)  0.0004    0.0004         0.002     at most 0.15          leakage
The same at 1.5 fC (fC)                                0.0004    0.0004         0.002     0.15 (project)        leakage
The same at 20 fC, window position out (fC)            0.002     0.003          0.004     0.15 (project)        leakage
Event-time shift at the rule's edge, 10.1 MHz (fC)     0.010     0.018          0.021     0.15 (project)        registers
Shift from a 10 mV supply step (fC)                    0.013     0.052          0.086     0.1 (project)         supply
Shift from a 10 mV supply pulse (fC)                   0.043     0.043          0.075     0.1 (project)         supply
Shift after +100, -100 or 20 fC (fC)                   0.006     0.037          0.042     0.1 (project)         history
Packets near both ends of the range, decided right     3 of 3    3 of 3         3 of 3    3 of 3 (project)      held
Supply power at the three corners (uW)                 311.6     339.8          370.9     at most 360 at tt     decide
0.95 and 1.05 of the 20 fC setting, decided right      2 of 2    2 of 2         2 of 2    2 of 2 (project)      top
Register port checks at 10.1 MHz                       13 of 13  13 of 13       13 of 13  13 (project)          registers
Calibration charge at 0.8 V against Ccal x step (fC)   -0.0001   -0.00002       -0.00002  within 0.4 (proj.)    cal_charge
Integrator phase margin, worst state (deg)             67.2      79.6           80.9      at least 60           stability
Gain stage phase margin, worst state (deg)             80.6      86.2           86.4      at least 60           stability
First two data windows right after a cold start        1         1              1         1                     startup
Comparator flip point, C2 and Cs held (mV)             +0.022    +0.042         +0.071    within 0.1 (proj.)    core_flip
Model threshold against transistors (fC)               0.021     0.033          0.060     at most 0.2           model
Sequencer testbench failures, reset unknowns                     0, 0                     0                     logic
Sequencer routing and antenna violations                         0                        0                     flow
Sequencer setup slack at 99 ns, 5% derate (ns)                   55.311                   at least 0            flow
Sequencer hold slack, 5% derate (ns)                             0.094                    at least 0            flow
Reset recovery and removal slack (ns)                            96.329, 0.094            at least 0 (proj.)    flow
Unclocked, unconstrained, slew, cap, fanout                      0 each                   0 (project)           flow
Pins with activity from the gate-level run                       100%                     at least 95% (proj.)  flow
Sequencer power at 10 MHz, typical (uW)                          18.8                     20 (project)          flow
=====================================================  ========  =============  ========  ====================  ==========

The held bench loads the integrator to -198.5 fC in data window 1 and to
+199 fC in data window 4 of one master period (events, 1 nA of leakage and the
calibration charge together). It judges 4.5 and 1.5 fC at the negative end
and 4.5 fC at the positive end against the 3.0 fC setting, which decide
3 of 3 at tt and ff at 1.7 V and 85 C as well.

Power is judged at tt only, and the ss_cold and ff_hot figures are given for
information. It is measured over whole data windows of the channel's
transient and includes 20 uW budgeted for the sequencer, whose routed netlist
the flow gives 18.8 uW at typical with the switching activity of a gate-level
run. The decide bench sets its calibration step from Ccal at the corner, so
every corner judges a 3.0 fC threshold. The top bench keeps the 0.8 V step,
so it judges 20.05, 23.57 and 16.90 fC. The noise figure leaves out the shot
noise of the sensor's 1 nA leakage (0.044 fC over both 6.0 us windows), which
belongs to the sensor. The stretch targets are 0.3 fC of sigma, which is met,
and 0.15 fC of noise, which is missed at tt (0.159 fC) and ff_hot (0.186 fC).

.. image:: noise_corners.png

Beyond the corners
------------------

The crossings below were run with the integrator as it is now. The model,
mismatch, ripple and waveform records were made with Cf at 0.5 pF, before the
integrator's output swing was widened, and were not made again.

The threshold over the setting range comes from the real-number model, with
its parameters taken from block runs at each corner
(records/model_transfer.txt, ``make model-transfer`` at 51e2493), with the
calibration charge fitted from block runs that step cal through the
integrator's own switches. The dotted lines are the corner's Ccal times the
step. The model stays within 0.017 fC of them from 1.5 to 20 fC at every
corner. These are model figures. On transistors,
the threshold bench gives the errors at 1.5 and 3.0 fC, the leakage bench the
error at 20 fC, and the top bench decides 0.95 and 1.05 of the 20 fC
threshold right at every corner.

.. image:: threshold_transfer.png

The shortest bench of each block, the decide bench and the held bench were
run at the crossings of the supply, temperature and passive ranges
(records/crossings.txt, 2026-12-23, commit 699935f, core extracted, other
blocks schematic). In the decide bench the integrator holds only that
period's packets and leakage, at most about 130 fC, and every crossing
decided 3 of 3. In the held bench it holds -198.5 to +199 fC, and every
crossing decided 3 of 3. The noise stayed at or below 0.187 fC (ff_hot_lv),
and the integrator's phase margin at or above 67.6 degrees (ss_cold_rc_low).

=================  =======  ======  ===========  ==========  ==========  ==========
Crossing           Process  Supply  Temperature  Res, cap    Noise (fC)  Power (uW)
=================  =======  ======  ===========  ==========  ==========  ==========
ss_cold_hv         ss       1.9 V   -40 C        high        0.134       348.8
ss_hot_lv          ss       1.7 V   85 C         high        0.177       314.2
ff_cold_hv         ff       1.9 V   -40 C        low         0.141       367.9
ff_hot_lv          ff       1.7 V   85 C         low         0.187       330.4
ss_cold_rc_low     ss       1.7 V   -40 C        low         0.145       316.1
ff_hot_rc_high     ff       1.9 V   85 C         high        0.174       366.0
=================  =======  ======  ===========  ==========  ==========  ==========

The mismatch records run the spread bench's 3.0 fC search once for each seed,
with the core extracted and the other blocks as schematics. They were made on
commits 15ad5d4 and 81cae1b, before the channel took five data windows, the
held vmid, the gain stage's new bias, the redrawn core and Cf at 0.65 pF, and
were not made again.

=======  ======  =========  ==========  ===========  ============
Corner   Seeds   Mean (fC)  Sigma (fC)  Lowest (fC)  Highest (fC)
=======  ======  =========  ==========  ===========  ============
tt       1-24    2.972      0.103       2.725        3.141
tt       25-72   2.983      0.122       2.725        3.266
tt       1-72    2.979      0.116       2.725        3.266
ss_cold  1-24    2.981      0.090       2.759        3.141
ff_hot   1-24    2.930      0.119       2.675        3.141
=======  ======  =========  ==========  ===========  ============

.. image:: threshold_spread.png

The gain stage's reference and the integrator's vhold are sampled from the
vdd/2 divider at the start of each master period and held, so a supply move
inside a period reaches the threshold only through the amplifiers' own
rejection, about 0.004 fC per mV at tt and 0.007 fC per mV at ff_hot (all
blocks together, 20 kHz, bench/block/supply_paths.sp in ``make ripple``).
10 mV of ripple at 100 kHz moves a window by up to 0.094 fC at tt and
0.206 fC at ff_hot (records/ripple.txt, commit a68eb97).

With seeded Gaussian noise at each decision, sized from the noise bench at the
corner, the model gives an error rate 0.5 fC either side of the threshold of
3.3e-4 at tt and ss_cold and 2.0e-3 at ff_hot (records/model_noise.txt,
commit 7816fb4). Each rate rests on 1 to 6 wrong decisions out of 3000.

The waveform below shows one master period at tt with events of 4.5, 0, 1.5
(at R + 2.0 us), 4.5 (at R + 3.0 us) and 1.5 fC in data windows 1 to 5
against the 3.0 fC setting, from the waveform bench of the records
configuration (drawn core extracted, other blocks schematic, ``make plots`` on
commit 9ad7673). vamp rises in every window with no event, because the
sensor's 1 nA of leakage is integrated, and C2 holds the same rise plus the
calibration step.

.. image:: channel_waveform.png

What is drawn
-------------

The core (C2, Cs and Cd with their switches, the preamplifier, the StrongARM
and the SR latch) is drawn, passes DRC and LVS, and its extracted netlist
(capacitance only) is the one in every transistor figure above. It is
104.0 x 184.8 um. The integrator, gain stage, bias and phase drivers are
schematics with estimated wire loads on vint, vamp, vmid, vmid_held and vpre.
The sequencer is synthesised, placed and routed by the kit's stock OpenROAD
flow on its own, and the channel's benches run its RTL in co-simulation. No
layout joins the blocks yet.

.. image:: core_layout.png

Routing to the core
-------------------

The comparator decides Cs against C2, so any charge that reaches one of them
and not the other between the sample and the strobe moves the threshold.
1 fF from a net with a full 1.8 V edge to C2 alone moves the flip point by
about 1.8 mV, which is 0.15 fC at the 12.3 mV/fC charge gain at the comparator.
The core's own drawing keeps the flip point within 0.1 mV. Routing around the
core must keep to the following.

- Route nothing over the capacitor array (the upper part of the core, above
  the switch channel). Its ring of dummy units is tied to vss, but the C2 and
  Cs top plates are on met4 and see any met5 above them.
- Bring vamp, vpre and each phase pair to their pins from outside the core on
  paths that do not pass beside only one of the C2 or Cs buses. The pins are
  met3 tracks that cross the core.
- A net that switches between the sample and the strobe (clk, latch,
  latch_b, hit, valid and the register port) must couple to C2 and Cs equally
  within 0.05 fF, which holds its share of the threshold below 0.008 fC. Run
  such nets outside the core, or shield them with vss.
- Drive sthr and ssig with their own drivers' pairs and equal wire lengths,
  because their opening edges set the injection that the quad difference
  cancels.
- Keep dec's load small (5 fF is in the benches), because the SR latch drives
  it directly.

Limitations
-----------

- The charge collected in one master period, events, sensor leakage and the
  calibration charge together, must stay within plus or minus 200 fC. The
  held bench checks decisions there, and the other figures were measured
  with the integrator nearer the middle of its range. Toward +200 fC the
  integrator's gain falls (1.5% from 180 to 200 fC at ff, 1.7 V and 85 C in
  the range record, records/range.txt, commit 699935f, core extracted, other
  blocks schematic), so a window's threshold rises above the figures
  measured nearer the middle of the range. Beyond the range the integrator's
  gain falls further, and a window reads its packet low against the
  threshold.
- An event is guaranteed only between R and R + cal_step of a data window
  (3.0 us of an 8.0 us window at the reset values). An event inside the
  threshold window moves that period's threshold. An event after R +
  cal_step, during the gain stage's reset or during the master reset is not
  guaranteed, and a large one after the sample may be reported, reduced, in
  the next window.
- The clock must run. A stopped clock lengthens a window and adds leakage,
  and that window's decision is not guaranteed.
- With no iref the comparator still latches its own offset and valid keeps
  pulsing.
- A change of vcalh during a data window is read as an event.
- Settings other than the reset values are simulated on transistors by one
  bench (three data windows, sample 90, cal_step 65, at the 20 fC setting).
  Every other setting is checked on the model.
