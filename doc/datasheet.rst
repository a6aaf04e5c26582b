Donqs datasheet
===============

Donqs is a charge-threshold front end for one sensing channel on SKY130 at
1.8 V (1.7 to 1.9 V, -40 to 85 C). It decides whether a charge packet from a
10 pF sensor exceeds a programmed threshold of 1.5 to 20 fC, and reports the
decision on ``hit`` with a ``valid`` strobe. The threshold is a calibration
charge, Ccal x (vcalh - vcall) with Ccal = 25 fF on chip, and every figure
below is untrimmed.

The channel uses quad correlated sampling. A charge integrator (Cf 0.5 pF)
holds every packet until a master reset. A gain-of-eight stage behind a
coupling capacitor is reset before every window, so it only sees what the
integrator gained since its release (R). In the threshold window the
calibration charge is injected and the gain stage's output is stored on C2. In
each data window the output is stored on Cs after the same 6.0 us from R, and
a comparator decides whether Cs lies above C2. Both windows integrate the same
sensor leakage and see the same reset injection and amplifier offsets, so
these cancel. An on-chip sequencer counts the windows from the clock.

::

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

Pins
----

============  =========  ==========================================================
Pin           Direction  Function
============  =========  ==========================================================
vdd, vss      supply     1.7 to 1.9 V
in            analog in  sensor electrode, held near vdd/2 by the integrator
iref          analog in  5 uA reference current, sunk by the bias block
vcalh         analog in  upper calibration level, held fixed (1.25 V in the benches)
vcall         analog in  lower calibration level, programs the threshold
clk           input      10 MHz clock, must run continuously
rst_n         input      asynchronous reset, active low
hit           output     decision of the last data window (high when above threshold)
valid         output     high for one clock when hit is updated
============  =========  ==========================================================

Sequence
--------

One clock is 100 ns. A master period starts with 1.2 us of reset, then runs
one threshold window and five data windows of 8.0 us each, 49.2 us in all. Each
window begins with 1.8 us of gain-stage reset (gsr) and releases it at R. The
first R comes 3.0 us after the start of the master period. Times below are
from R of the window they belong to.

==========  ==========================  ==================================================
Phase       Switch                      Timing
==========  ==========================  ==================================================
mr          S1 across Cf                first 1.0 us of the master period
mr_ref      Cref and the gain stage's   first 0.8 us of the master period
            reference hold to vmid
gsr         S2 across Cfb               1.8 us before every R (from the start of the master
                                        period before the threshold window)
pre         C2, Cs and Cd to vpre       from the start of each window to R - 0.2 us (C2
                                        only in the threshold window)
sthr        C2 to vamp                  threshold window, R - 0.1 us to R + 6.0 us
ssig        Cs to vamp                  every window, R - 0.1 us to R + 6.0 us
sdum        Cd to vamp                  data windows, with ssig
cal         Ccal to vcalh               from R + 3.0 us of the threshold window to the
                                        next mr
latch       StrongARM clock             data windows, R + 6.1 us to R + 6.2 us
hit, valid  outputs                     registered at R + 6.3 us, valid high for one clock
==========  ==========================  ==================================================

Events are accepted from R to R + 3.0 us of each data window. The plot below
shows one master period at tt with events of 4.5, 0, 1.5 (at R + 2.0 us),
4.5 (at R + 3.0 us) and 1.5 fC in data windows 1 to 5 against the 3.0 fC
setting. vamp rises in every window with no event,
because the sensor's 1 nA of leakage is integrated, and C2 holds the same rise
plus the calibration step. It comes from the waveform bench of the records
configuration at tt, with the drawn core extracted and the other blocks as
schematics, run by ``make plots`` on commit 9ad7673 (with uncommitted changes
to the documents only).

.. image:: channel_waveform.png

Programming the threshold
-------------------------

The threshold charge is Ccal x (vcalh - vcall). vcalh must be held fixed and
the threshold programmed through vcall, for example vcall = vcalh - 0.12 V for
3.0 fC and vcalh - 0.8 V for 20 fC. With vcalh at 1.25 V, the 20 fC setting
leaves vcall at 0.45 V, inside the rails at 1.7 V.

Ccal's bottom plate sits on vcall only during the master reset and on vcalh
through every data window. A change of vcall therefore takes effect at the
next master period and injects nothing, while a change of vcalh during a data
window is read as an event of Ccal times the change. A vcall change during the
first 3.0 us of the threshold window moves that period's threshold.

Ccal follows the kit's capacitor corner, so a fixed step gives a different
threshold at each corner:

=======  ========  =============================  ==============================
Corner   Ccal      threshold for a 0.12 V step    threshold for a 0.8 V step
=======  ========  =============================  ==============================
tt       25.06 fF  3.01 fC                        20.05 fC
ss_cold  29.47 fF  3.54 fC                        23.57 fC
ff_hot   21.13 fF  2.54 fC                        16.90 fC
=======  ========  =============================  ==============================

The Ccal values are those that the benches read from the integrator's
netlist at each corner. Where an absolute threshold matters, the step must follow the
capacitor corner, as the benches' step does.

The plot below gives the threshold against the setting from the real-number
model, with its parameters taken from block runs at each corner
(records/model_transfer.txt, made by ``make model-transfer`` on commit
9ad7673). The step is the setting over 25 fF, so the dotted lines are the
corner's Ccal times the step. The model puts the threshold within 0.04 fC of
Ccal times the step at every setting from 1.5 to 20 fC (-0.017 to -0.025 fC at
tt, +0.004 to +0.008 fC at ss_cold, -0.025 to -0.039 fC at ff_hot). These are
model figures. On transistors, the threshold bench gives the errors at 1.5 and
3.0 fC in the table below, the leakage bench the error at 20 fC, and the top
bench decides 0.95 and 1.05 of the 20 fC threshold right at every corner.

.. image:: threshold_transfer.png

Performance
-----------

The figures come from the CI run of 1b5fdb9 on 2026-12-22, in which
``signoff run`` ran each bench at each corner and ended ``SIGNOFF PASS``.
The core (C2, Cs, Cd, their switches and the comparator) is its drawn layout,
extracted with capacitance only, and the integrator, gain stage, bias and
phase drivers are schematics. The model row compares the real-number model
with those transistors, and the sequencer rows come from Icarus and from the
routed sequencer. Typ is tt, and Min and Max are taken over tt, ss_cold (ss,
1.7 V, -40 C) and ff_hot (ff, 1.9 V, 85 C). The limits are the
specification's, except the ones marked as the project's.

=====================================================  =======  =======  =======  ===================  =========
Parameter                                              Min      Typ      Max      Limit                Bench
=====================================================  =======  =======  =======  ===================  =========
0, 1.5 and 4.5 fC against 3.0 fC, decided right        3 of 3   3 of 3   3 of 3   3 of 3               decide
Mean threshold error at the 1.5 fC setting (fC)        +0.025   +0.025   +0.042   within 0.4           threshold
Mean threshold error at the 3.0 fC setting (fC)        +0.022   +0.025   +0.041   within 0.4           threshold
Mean threshold error at the 20 fC setting (fC)         +0.016   +0.044   +0.065   within 0.4 (proj.)   leakage
Threshold sigma under mismatch, 24 seeds (fC)                   0.150             at most 0.45         spread
Input-referred noise, estimate from .noise (fC rms)    0.120    0.142    0.166    at most 0.25         noise
Threshold shift, event 0 to 3 us after R, 3.0 fC (fC)  0.001    0.003    0.003    at most 0.15         leakage
The same at 1.5 fC (fC)                                0.001    0.001    0.001    0.15 (project)       leakage
The same at 20 fC, window position out (fC)            0.006    0.008    0.013    0.15 (project)       leakage
Shift from a 10 mV supply step (fC)                    0.015    0.044    0.075    0.1 (project)        supply
Shift from a 10 mV supply pulse (fC)                   0.032    0.032    0.054    0.1 (project)        supply
Shift after +100, -100 or 20 fC (fC)                   0.014    0.031    0.031    0.1 (project)        history
Supply power (uW)                                      311.5    339.5    370.6    at most 360 at tt    decide
0.95 and 1.05 of the 20 fC setting, decided right      2 of 2   2 of 2   2 of 2   2 of 2 (project)     top
Integrator phase margin, worst state (deg)             65.4     77.6     78.7     at least 60          stability
Gain stage phase margin, worst state (deg)             80.6     86.2     86.4     at least 60          stability
First two data windows right after a cold start        1        1        1        1                    startup
Comparator flip point, C2 and Cs held (mV)             +0.022   +0.042   +0.071   within 0.1 (proj.)   core_flip
Model threshold against transistors (fC)               0.027    0.028    0.044    at most 0.2          model
Sequencer testbench failures, reset unknowns                    0, 0              0                    logic
Sequencer routing and antenna violations                        0                 0                    flow
Sequencer setup slack, slow and fast, 5% derate (ns)            56.374            at least 0           flow
Sequencer hold slack, slow and fast, 5% derate (ns)             0.184             at least 0           flow
Sequencer power at 10 MHz, typical (uW)                         18.8              20 (project)         flow
=====================================================  =======  =======  =======  ===================  =========

The stretch targets are 0.3 fC of sigma, which is met, and 0.15 fC of noise,
which is missed at ff_hot (0.166 fC). The noise figure leaves out the shot
noise of the sensor's 1 nA leakage (0.044 fC over both 6.0 us windows), which
belongs to the sensor. The decide bench sets its calibration step from Ccal
at the corner, so every corner judges a 3.0 fC threshold. Power is judged at
tt only, and the other corners are given for information.

Supply power is measured over whole data windows of the channel's transient
and includes 20 uW budgeted for the sequencer, so the analog blocks and phase
drivers draw 319.5 uW (177.5 uA at 1.8 V). The flow gives the routed
sequencer 18.8 uW at typical with the switching activity of a gate-level run,
inside the 20 uW that the power figure carries for it.

The noise plot comes from ``signoff sim`` of the noise bench at each corner,
run by ``make plots`` on commit 1b5fdb9, which gave the same figures as the CI
run. The crossings record is beside it (grey). Its noise figures come from the
estimate before the reset term was read at the summing node and the
comparator's noise was counted, and that record was not made again. The
spread plot comes from the mismatch records, which were made before the core
was redrawn.

.. image:: noise_corners.png

.. image:: threshold_spread.png

Supply rejection
----------------

The gain stage's reference and the integrator's vhold are sampled from the
vdd/2 divider at the start of each master period and held, so a supply move
inside a period reaches the threshold only through the amplifiers' own
rejection, about 0.004 fC per mV at tt and 0.007 fC per mV at ff_hot (all
blocks together, 20 kHz, bench/block/supply_paths.sp in ``make ripple``).
A 10 mV step of vdd moves the threshold by at most 0.074 fC and a 10 mV pulse
inside a window by at most 0.055 fC, in that window and every later one up to
the next threshold window (table above). 10 mV of ripple at 100 kHz
moves a window by up to 0.094 fC at tt and 0.206 fC at ff_hot
(records/ripple.txt). vcalh is not rejected at all: a move of vcalh between
the threshold window and a data window is read as Ccal times the move,
0.025 fC per mV at tt (0.029 at ss_cold, 0.021 at ff_hot).

Crossings and mismatch records
------------------------------

Beyond the three corners, the shortest bench of each block and the decide
bench were run at the crossings of the supply, temperature and passive ranges
(records/crossings.txt, 2026-12-22, commit a68eb97, core extracted, other
blocks schematic). Every crossing decided 3 of 3, the noise stayed at or below
0.173 fC (ss_hot_lv), and the integrator's phase margin at or above 65.7
degrees (ss_cold_rc_low).

=================  =======  ======  ===========  ==========  ===========  ===========
Crossing           Process  Supply  Temperature  Res, cap    Noise (fC)   Power (uW)
=================  =======  ======  ===========  ==========  ===========  ===========
ss_cold_hv         ss       1.9 V   -40 C        high        0.128        348.7
ss_hot_lv          ss       1.7 V   85 C         high        0.173        314.2
ff_cold_hv         ff       1.9 V   -40 C        low         0.127        367.6
ff_hot_lv          ff       1.7 V   85 C         low         0.169        330.1
ss_cold_rc_low     ss       1.7 V   -40 C        low         0.148        316.0
ff_hot_rc_high     ff       1.9 V   85 C         high        0.157        366.0
=================  =======  ======  ===========  ==========  ===========  ===========

The power limit applies at tt only, so the two figures above 360 uW are given
for information.

The mismatch records run the spread bench's 3.0 fC search once for each seed,
with the core extracted and the other blocks as schematics. They were made
on commits 15ad5d4 and 81cae1b, before the channel took five data windows,
the held vmid and the gain stage's new bias, and were not made again. The CI
spread run of ed82c6f gives 0.128 fC at tt over seeds 1 to 24.

=======  ======  =========  ==========  ===========  ============
Corner   Seeds   Mean (fC)  Sigma (fC)  Lowest (fC)  Highest (fC)
=======  ======  =========  ==========  ===========  ============
tt       1-24    2.972      0.103       2.725        3.141
tt       25-72   2.983      0.122       2.725        3.266
tt       1-72    2.979      0.116       2.725        3.266
ss_cold  1-24    2.981      0.090       2.759        3.141
ff_hot   1-24    2.930      0.119       2.675        3.141
=======  ======  =========  ==========  ===========  ============

Seeds 1 to 24 are the samples of the CI row. No sample lies more than 3 sigma
from its mean.

Register interface
------------------

The sequencer's registers are written through a synchronous port sampled on
the rising edge of clk: address (3 bits), write_data (8 bits) and
write_enable for one clock. read_data gives the register at address at once.
A write goes into a staged copy, and the whole staged copy takes effect on the
last clock of the master period, so a period's data windows always run with
the timing that its threshold window had. A read returns the staged value,
which is what the next period will use. The hit counter is the exception: a
clear acts at once.

=======  ================  =======  ===========  ===================================================
Address  Register          Reset    Legal        Function
=======  ================  =======  ===========  ===================================================
0        windows           5        1 to 5       data windows in a master period
1        sample            60       55 to 120    release (R) to sample, in clocks
2        cal_step          30       30 to 95     R to the calibration step in the threshold window
3        reset_len         18       18 to 100    gain-stage reset before every R, in clocks
4        control           1        0 or 1       bit 0 enables the calibration step
5        hits              0        write 0      data windows that ended in a hit since the last
                                                 clear, stopping at 255; a write of 0 clears it
6, 7     (none)            0        none         a write is refused, a read gives 0
=======  ================  =======  ===========  ===================================================

A window is reset_len + sample + 2 clocks long, and a master period is
12 + (windows + 1) x (reset_len + sample + 2) clocks, 492 clocks (49.2 us) at
the reset values. A write is refused when its value is out of its range, or
when, together with the other staged registers, it would put the calibration
step less than 25 clocks before the sample or the master period over 500
clocks (50 us). The 25 clocks come from the 20 fC setting at ff_hot, where
2.5 us of settling leaves 0.04 fC of threshold shift over the event time, and
cal_step starts at 30 so that events from 0 to 3.0 us after R are accepted. refused is then high until the next accepted write, and the
staged copy keeps its value. Because each write is checked against the staged
copy, a change that passes through an illegal combination must be written in
a legal order. For example, going from 3 windows with sample 100 back to
5 windows needs sample written before windows.

Events are accepted from R to the calibration step's time in each data
window, 3.0 us at the reset values. With the calibration step disabled, cal
stays low and the threshold is the channel's own offset.

Only the reset values are simulated on transistors. Every other setting is
checked on the real-number model by the sequencer's testbench.

Limitations
-----------

- An event is guaranteed only between R and R + 3.0 us of a data window
  (37.5% of an 8.0 us window). An event inside the threshold window moves that
  period's threshold.
- An event after R + 3.0 us, during the gain stage's reset or during the
  master reset is not guaranteed, and a large one after the sample may be
  reported, reduced, in the next window.
- The clock must run. A stopped clock lengthens a window and adds leakage.
- rst_n must stay low for at least 9 us after vdd and iref reach their
  levels, so that the bias taps and the integrator settle in reset.
- With no iref the comparator still latches its own offset and valid keeps
  pulsing.
- With vcalh below vcall every window is a hit.
- A change of vcalh during a data window is read as an event.

Layout
------

The core (C2, Cs and Cd with their switches, the preamplifier, the StrongARM
and the SR latch) is drawn as a common-centroid array of twelve 250 fF units
in a ring of dummies, and is 104.0 x 184.8 um. It passes DRC and LVS, and its
extracted netlist is the one in every figure above. The integrator, gain
stage, bias and phase drivers are not drawn yet.

.. image:: core_layout.png
