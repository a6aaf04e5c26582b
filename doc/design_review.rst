Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification and the locked rows. A second reading
of the plan added cases A1 to A4. Cases B1 to B6 come from running the first
landed channel, and each was run again on that channel before it was mended.
Cases C1 and C2 come from building the sequencer's register interface and
running its flow. Cases D1 to D5 come from running the signed-off channel
where its benches did not look, and each of D1 to D4 was run again on that
channel before it was mended. Cases E1 to E5 come from measuring the
extracted core and reading the benches that judge it, and E1, E3 and E5 were
run again before the change. Cases F1 to F10 come from reading the sequencer,
its testbenches, the model, the flow script and the datasheet as a chip
integrator and a verification engineer would, with small Icarus runs, and
F1, F3 to F6, F8 and F9 were run again before the change. Case G1 comes from
running the channel at 1.7 V and 85 C and was run again before it was mended.
Case G2 comes from comparing the documents with a whole-channel run, and the
clean-clone CI run of a7051c7 gave its figures again before the change.
Case G3 comes from a whole-channel run with another loading history and was
run again before the change.
Each row gives the failing case, its
severity, what the design does about it, and the bench or run that exercises
the case. "Open" means the covering run does not exist yet and the item is on
the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 100 fC event clips the gain stage; its summing node drifts about
       115 mV, and a 200 ns reset returns that charge through C1 into the
       integrator, so the next empty window reads about +6 fC.
     - Serious
     - The gain stage is held in reset for 1.8 us before every release
       (see A1), so the returned charge settles first.
     - decide bench: the judged 0 fC window follows a 100 fC window.
   * - 2
     - A sampling capacitor rejoins vamp still holding its last sample, which
       steps vamp and, through C1, the integrator.
     - Serious
     - C2, Cs and Cd are precharged to the separate tap vpre before every
       reconnection.
     - decide (100 fC and 40 fC ahead of judged windows), leakage (one
       unmeasured window first), startup (first two windows after power-up).
   * - 3
     - The preamplifier's input devices couple the held C2 to what Cs held
       when C2 was sampled, moving a whole period's threshold by up to
       0.75 fC after a 20 fC event.
     - Serious
     - Cs samples the threshold level together with C2, and the dummy Cd
       takes C2's place in data windows.
     - ``make history`` (two master periods, a 20 fC event in the last data
       window): the threshold moved by 0.0004 fC at tt, schematic. Also the
       threshold bench.
   * - 4
     - S1 has little overdrive at ss_cold; sized for low resistance it
       injects several fC, which was still settling when the threshold
       window opened.
     - Serious
     - S1 is sized for its resistance at ss_cold and the first release comes
       2.0 us after S1 opens.
     - stability bench in the reset state at every corner, threshold bench
       at ss_cold.
   * - 5
     - An NMOS input pair's 1/f noise takes most of the noise row's margin.
     - Serious
     - The integrator has a PMOS (pfet_01v8_lvt) input pair, with its gate
       capacitance counted at the input.
     - noise bench at every corner.
   * - 6
     - The leakage bench's first window follows a different history.
     - Minor
     - One unmeasured 3.0 fC window comes first.
     - leakage bench.
   * - 7
     - The error rows judged data window 1 only and missed the C2 droop.
     - Minor
     - The threshold bench adds the droop from data window 1 to the last and
       reports the worse window.
     - threshold bench.
   * - 8
     - An event between the sample and the next release spills into the next
       window.
     - Minor
     - Stated in the datasheet as outside the acceptance interval.
     - None in CI.
   * - 9
     - The master period was misstated.
     - Minor
     - The period is counted in clocks (49.2 us with five data windows at
       the reset values, 46.7 us with six before D1) and no window can end
       after 50 us.
     - logic bench: the master period in clocks and in ns, and every write
       that would exceed 500 clocks is refused.
   * - 10
     - A stopped clock or a held reset leaves the integrator unreset.
     - Minor
     - While rst_n is low, mr, mr_ref, gsr and both precharges are high. The
       clock must run.
     - logic bench: rst_n held low in a data window, and the clock held for
       2 us; the reset test in Icarus.
   * - 11
     - With no iref, or with vcalh below vcall, the channel still gives
       confident outputs.
     - Minor
     - Stated in the datasheet; a bias-present flag is later work.
     - None.
   * - 12
     - The integrator's range left out leakage and calibration charge.
     - Minor
     - Plus or minus 200 fC covers events, leakage and calibration together.
     - ``make range`` (records/range.txt): the integrator alone over plus
       and minus 200 fC at ss_cold and ff_hot.
   * - 13
     - The CI time estimate counted only the main runs.
     - Minor
     - The estimate counts the build and the faults; no fault is aimed at a
       sampled row.
     - CI time in the README.
   * - 14
     - The C2 droop line was twenty times too high.
     - Minor
     - The line is 0.02 fC.
     - threshold bench, droop to the last data window.
   * - A1
     - A -100 fC packet clips the gain stage low; with the short reset that
       only a hit lengthened, about 9 mV is left in the integrator at the
       next release and a 4.5 fC event reads as zero.
     - Serious
     - gsr is high for 1.8 us before every release, hit or not. The window
       pitch was then 6.5 us, so a master period held six data windows (five
       of 8.0 us since D1).
     - decide bench: the judged 4.5 fC window follows a -100 fC window.
   * - A2
     - Reprogramming the threshold by moving vcalh during a data window
       injects Ccal times the change as a false event.
     - Serious
     - vcalh is specified as a fixed level and the threshold is programmed
       through vcall, which is disconnected from Ccal in data windows.
     - decide bench: vcall rises 0.1 V during the judged 0 fC window 2,
       which stays a miss at every corner.
   * - A3
     - A window-timing register written during a master period separates the
       data windows from the threshold stored on C2.
     - Serious
     - Timing and mode registers are written into a staged copy, checked
       there, and copied into the sequencer only at the start of a master
       period.
     - logic bench: writes in the middle of a master period act from the
       next one; planted fault registers_at_once (the copy made every
       clock) gives 13 failures.
   * - A4
     - The power row left out the sequencer, so it could pass above 360 uW.
     - Serious
     - decide.power_uw adds the budgeted 20 uW of the sequencer to the
       measured channel power, and the flow's own figure is held to those
       20 uW.
     - decide bench; flow bench, project row sequencer_power.
   * - B1
     - Mismatch outlier: seed 9 of the spread run at tt had its threshold at
       2.06 fC against 2.59 to 3.20 fC for the other 23 samples. Each
       integrator folding branch carried 6 uA, the difference of a 52 uA
       sink and a 46 uA half of a tail copied from a bare diode, so a few
       percent of mismatch took it to 0.42 uA (seed 9), the OTA's
       transconductance fell to a quarter and the PMOS cascode went into
       triode (``mirror`` 1.346 V, ``top1`` 1.379 V, reproduced by the
       margins bench before the change).
     - Serious
     - The tail is 81 uA against the same 52 uA sinks (11 uA a branch), the
       tail and its diode are degenerated, and the load is a self-biased
       cascode mirror. The gain stage's folding nodes are lifted 75 mV. The
       error budget gains the integrator's settling term and prints the part
       of the measured sigma it does not explain.
     - margins bench, project rows ota_margin (every corner) and
       ota_margin_mismatch (24 seeds at tt); spread bench (0.103 fC, 2.73 to
       3.14 fC, CI run of 15ad5d4); ``make mismatch`` (24 seeds: 0.090 fC
       at ss_cold, 0.119 fC at ff_hot, no sample beyond 3 sigma; seeds 25
       to 72 at tt, 0.122 fC, 2.725 to 3.266 fC, no sample beyond 3 sigma,
       commit 81cae1b).
   * - B2
     - The decide bench programmed 0.12 V at every corner. Ccal is 29.47 fF
       at ss_cold and 21.13 fF at ff_hot (lone copy), so it judged 0, 1.5 and
       4.5 fC against 3.54 and 2.54 fC there.
     - Medium
     - Every deck that means the 3.0 fC setting (decide, leakage, startup,
       history) reads Ccal at the corner from a lone copy of the
       integrator's xccal and sets the step from it.
     - decide bench at every corner (it prints ccal_ff and cal_step_v).
   * - B3
     - The benches programmed the threshold by stepping vcalh, which the
       datasheet says must stay fixed.
     - Minor
     - bench/stimulus.spice holds vcalh at 1.25 V and takes the step off
       vcall. At tt no figure that a row reads moved (decide and leakage run
       before and after).
     - every channel bench.
   * - B4
     - The run costs in the README did not reproduce.
     - Minor
     - Measured again with the date, commit and load: the decide bench
       alone at tt took 148 s of CPU (c479d1e), and the clean-clone CI run of
       16ffe6e, alone on the machine, took 41 min 31 s of wall time and 327
       minutes of CPU (README, Using it).
     - CI time in the README.
   * - B5
     - The integrator's phase margin was 62.7 degrees at ss_cold, 2.7
       degrees over the row, with the crossings and the drawn core still to
       come.
     - Minor
     - The branch change above raised it to 65.2 degrees. The project
       target is 65 degrees at the three corners and at every crossing, and
       the lowest crossing gives 65.5 degrees (ss_cold_rc_low).
     - stability bench at every corner; ``make crossings``
       (records/crossings.txt).
   * - B6
     - No bench exercised the top of the range, the 20 fC setting.
     - Minor
     - The top bench programs the 0.8 V step and judges inputs of 0.95 and
       1.05 of the corner's threshold, a project row.
     - top bench, project row decide_20fc at every corner.
   * - C1
     - With the register file on the free-running clock, the sequencer had
       94 flip-flops and took 40 uW at typical (routed, gate-level
       activity), twice its 20 uW budget.
     - Serious
     - The register banks, the phases and the decision sit on clocks gated
       by the kit's dlclkp cell, and the clock tree uses clkbuf_4.
     - flow bench, project row sequencer_power.
   * - C2
     - A window-timing write could give a master period over 50 us, or a
       calibration step too close to the sample.
     - Serious
     - Such a write is refused with the flag raised, and the staged copy
       keeps its value.
     - logic bench: fourteen refused writes, each followed by a read of
       every register.
   * - D1
     - At the 20 fC setting the threshold followed the event time: the leakage
       deck with its step for 20 fC gave a shift of 0.59 fC at tt, 0.46 fC at
       ss_cold and 0.91 fC at ff_hot, because the calibration step had 1.5 us
       to settle before the sample. Run again before the change: 0.586 fC at
       tt (leakage deck at setting_fc = 20, old timing). Its charge gain read
       12.9 mV/fC against 14.8 at 3.0 fC.
     - Serious
     - The slow part is the integrator's closed-loop pole loaded by the gain
       stage's input, not a doublet (design notes, Integrator). The reset
       values are now five data windows with the sample at R + 6.0 us, so the
       step has 3.0 us. SETTLE is 25 clocks and cal_step starts at 30. The
       window position at 20 fC (0.083 fC at tt, 0.152 fC at ff_hot) is taken
       out by a second period with every event at 1 us and printed apart. The
       12.9 mV/fC came from a 1 fC lever across windows whose gain drifts.
     - leakage bench at 1.5 and 20 fC, project rows leakage_shift_low,
       leakage_shift_top and error_20 at every corner; the 20 fC run prints
       the window part as position_fc. CI run of ed82c6f: at most 0.0015,
       0.013 and +0.085 fC.
   * - D2
     - A 1 mV supply pulse inside a data window moved that window's threshold
       by 0.29 fC at tt, because the gain stage took its reference from the
       live vdd/2 divider and carries it to vamp nine times over. Run again
       before the change: -0.290 fC at tt. The review's -0.14 fC in the next
       window was not reproduced (+0.009 to +0.013 fC).
     - Serious
     - vmid is held on its own 4 pF through each master period, sampled while
       mr_ref is high, and the smaller paths through S1's dummy, the vhold
       switch's well and S2's well are made common mode. The paths are
       measured one block at a time.
     - supply bench, project rows supply_step and supply_pulse at every
       corner (10 mV; at most 0.074 and 0.055 fC in the CI run of ed82c6f);
       ``make ripple`` (records/ripple.txt) with 10 mV at 100 kHz and 1 MHz
       and a vcalh step.
   * - D3
     - A -100 fC event at R + 3.0 us moved the next window's Cs - C2 by +0.41
       fC at tt, +0.65 fC at ss_cold and +0.24 fC at ff_hot, and nothing gated
       it. Run again before the change on the new history bench: +0.395,
       +0.737 and +0.181 fC. The same bench found -0.774 fC at ff_hot after
       +100 fC.
     - Serious
     - Clipped low, Cs and Cd pulled vpre to 0.35 V, which its PMOS follower
       could raise only with 1.25 uA. An NMOS follower now pulls vpre up.
       Clipped high, vamp sat at vdd and the PMOS of C2's switch leaked into
       C2. A clamp keeps vamp 0.2 V below vdd.
     - history bench (+100, -100 and 20 fC at R + 3.0 us, the next window
       and the next threshold window), project row history_shift at every
       corner (at most 0.031 fC in the CI run of ed82c6f).
   * - D4
     - The gain stage's headroom under mismatch was judged at tt alone; its
       2 uA folded branch and a tail from a bare diode left its NMOS cascode
       at 35 mV at ss_cold (seed 22, 9 of 24 samples under 50 mV). Run again
       before the change with the margins bench at ss_cold and ff_hot (24
       seeds).
     - Medium
     - The tail, its diode and the vbnc copy have matched poly degeneration,
       the branch carries 3.6 uA and the top mirror is wider.
     - margins bench with 24 seeds, project rows ota_margin_mismatch (tt) and
       ota_margin_mismatch_corners (ss_cold and ff_hot): 90.4, 72.4 and
       85.1 mV in the CI run of ed82c6f.
   * - D5
     - xrtailp at w = 3.02 um, a width that Magic's generator cannot draw in
       res_high_po, and two comments whose numbers disagreed (Ccal's area,
       the lvt PMOS leakage in the core), and two noise figures for tt.
     - Minor
     - xrtailp is 2.85 um wide with its length scaled. The comments give true
       figures, and the design notes say which run gave 0.150 fC.
     - stability and margins benches at every corner.
   * - E1
     - The drawn comparator mirrored its devices but not its wires. In the
       extracted core latch coupled 0.713 fF into pre_n and 0.378 fF into
       pre_p, set_b and rst_b loaded their nodes unequally, c2 coupled
       0.761 fF to pre_n against 0.182 fF from cs to pre_p, and Cd's strap
       crossed two C2 lines. The flip point with C2 and Cs held was made of
       parts of about plus and minus 3 mV that cancelled by accident. Run
       again before the change with the new flip-point bench: -0.012,
       +0.247 and -0.427 mV at tt, ss_cold and ff_hot.
     - Medium
     - The right half is drawn as the mirror of the left, wires included,
       with the input quad cross-coupled and the loads common-centroid. Cd
       moved to the top row above every C2 and Cs line. The error budget
       takes the systematic comparator term from the extracted flip point.
     - core_flip bench (bench/core_flip.sp), project row core_flip in the
       core's configuration (at most 0.1 mV at every corner): +0.042,
       +0.022 and +0.071 mV (``signoff run signoff/donqs_core.toml`` at
       ee2ddb7, extracted).
   * - E2
     - The planted layout fault was a 48 um met4 stub ending in the air at
       both ends, which no layout script would draw and which was caught
       about five times over.
     - Medium
     - tests/faults/pre_n_trunk_off_mirror.patch moves one number: pre_n's
       trunk is drawn half a micron off the mirror of pre_p's. DRC and LVS
       stay clean.
     - core_flip on the extracted copy: 0.188, 0.159 and 0.237 mV at tt,
       ss_cold and ff_hot against 0.1 mV, caught.
   * - E3
     - The channel decided with ngspice's own step control. Run again on
       the core alone against reltol 1e-6 with 0.02 ns steps: the flip
       point moved by 0.32 mV at tt and 0.87 mV at ss_cold, and at ff_hot no
       decision was made.
     - Medium
     - Breakpoints every 0.03 ns from 0.5 to 4.5 ns after each judged
       latch's clock edge in the threshold searches and the decide, top
       and startup decks (within 0.012 mV of the reference on the core);
       the core's decks take a time point every 20 ps at each strobe.
     - ``make decisions`` (records/decisions.txt): threshold rows at three
       corners and eight spread seeds, with and without the breakpoints.
       The rows did not move, one seed moved by 0.028 fC.
   * - E4
     - The noise estimate read the gain stage's reset noise at vamp, scaled
       it by C1/Cfb and took the two windows' resets as independent down
       to 10 Hz. The comparator's own noise was left out.
     - Medium
     - The reset term is read at the summing node, carried by
       (C1 + Cp)/Cfb and weighted by the difference of the two releases.
       The comparator's noise is a term of its own.
     - noise bench at every corner. The stretch at ff_hot stays open,
       because the amplifiers' noise through the quad difference is
       0.154 fC of the 0.166 fC there.
   * - E5
     - The core's benches made each switch complement from a B-source, with
       no skew, while the phase drivers show 15 to 49 ps of pair skew. The
       budget's comparator sigma (1.11 mV) came from 10 seeds, against
       1.9 mV implied by the spread run. Run on seeds 1 to 12 at tt with both
       drives, the real pairs gave a sigma of 2.92 mV against 2.53 mV with
       ideal complements.
     - Minor
     - bench/core.sp, bench/block/core_tran.sp and bench/model/core.sp drive
       every phase through the drivers' pairs. The budget takes the sigma
       from 50 seeds.
     - core bench at every corner, 4 of 4. ``make comparator-offset``
       (records/comparator_offset.txt): 50 seeds at tt on the extracted and
       the schematic core, and at ss_cold and ff_hot on the extracted core.
   * - F1
     - rst_n reached every flip-flop unsynchronised and every clock-gate
       enable held a ``!rst_n`` term. Run again on the bare sequencer: a
       release exactly on a rising edge, or 0.1 ns before one with 0.3 ns on
       the enable path, left refused at 1 and the hit counter at 1 with no
       write and no decision, and the reset test passed, because it looked
       only for unknowns. The SDC timed rst_n as a synchronous input.
     - Serious
     - A two-flop synchroniser, asserted at once and released on the second
       rising edge, feeds every other flip-flop, and the gate enables no
       longer see rst_n. The testbenches start rst_n unknown and assert it
       after time zero. rst_n is a false path in the SDC, and OpenSTA times
       the synchronised reset's recovery and removal. The first R moves two
       clocks later (3.45 us in the benches), from the one parameter in
       bench/stimulus.spice.
     - tb/reset_tb.sv (releases on an edge and 0.1 ns either side, with and
       without 0.3 ns on the enables, every output and register read
       compared), in logic_reset and logic_bench. Planted fault
       reset_unsynchronised: 35 failures. Rows flow_recovery and
       flow_removal. decide, startup and leakage at tt with the new R: 3,
       1 and 0.003 fC.
   * - F2
     - The register port was not on the transistor channel. The d_cosim
       wrapper tied it idle, so no transistor run had used a setting other
       than the reset values.
     - Serious
     - write_enable, address, write_data, read_data and refused are channel
       pins through the bridges, with real edges. The bench drive holds
       the inputs at 0 V, and a deck programs them by altering those
       sources.
     - registers bench (bench/registers.sp) at every corner at 10.1 MHz: a
       refused write and a setting of three windows, sample 90 and cal_step
       65 written in mid-period and read back through the pins, every phase
       edge of two master periods, and decisions 0.4 fC either side of the
       20 fC threshold. Rows register_port (13 of 13) and register_settle.
   * - F3
     - The logic bench's period check tested the testbench's own
       arithmetic, and no period over 467 clocks ever ran. Run again on the
       old bench: a limit check loosened to MAX_PERIOD + 1 and a 7-bit
       position counter both gave 0 failures.
     - Serious
     - The bench measures each master period on mr with a watchdog at
       MAX_PERIOD + 1 clocks, runs the largest legal period for one to five
       windows (456, 495, 492, 492 and 492 clocks), accepts 495 and refuses
       496, runs reset_len 100 with sample 120, and ends with 24 periods of
       random writes from a fixed seed checked against its own register
       model.
     - logic_bench. Planted faults period_limit_plus_one (19 failures) and
       position_seven_bits (14 failures, first the watchdog).
   * - F4
     - Only windows 0 and 7 were tried as refused values. Run again on the
       old bench: a windows check on write_data[2:0], which accepts 9 as 1,
       gave 0 failures.
     - Medium
     - Bytes with bits above each field are written for every register
       (windows 9, 14 and 0x86, control 3 and 0x81, hits 0x80), each
       followed by a read-back.
     - logic_bench. Planted fault windows_low_bits (6 failures, 9 read back
       as 1).
   * - F5
     - Reset values and hit timing were unchecked. Run again on the old
       benches: hit reset to 1 gave 0 failures and 0 unknowns. hit taking
       dec on every clock gave 0 failures in the logic bench, but the old
       reset test flagged the bare sequencer's hit as unknown, so that slip
       was already caught.
     - Medium
     - Every output and register read is compared with its documented value
       during and after each reset, hit may change only on the edge where
       valid rises, and the model's dec settles 5 ns after the strobe.
     - logic_bench and logic_reset. Planted faults hit_reset_one (16
       failures) and hit_follows_dec (9 failures and 2 unknown outputs).
   * - F6
     - The model's calibration charge came from no block run. Run again
       with cal_switch_no_pmos applied: the amps run gave the same
       parameters as without it (Ccal 25.063 fF in both), so the model row
       caught the fault only because the model could not see it.
     - Medium
     - The amps run steps cal through the integrator's own switches at the
       3 fC and 20 fC settings, and the delivered charge per volt is the
       model's cal_charge_ff (25.068 fF at tt against Ccal 25.063 fF). The
       core's model run takes the bias block's vpre and ib_core. No figure
       is printed before every part has succeeded. The transfer record was
       made again.
     - Row cal_charge (calibration bench, delivered charge at the 0.8 V
       step against Ccal x step). Planted fault cal_switch_no_pmos: -1.228
       fC at tt and -8.147 fC at ss_cold, caught. At ff_hot the lone NMOS
       still delivers the charge (-0.00002 fC) and the channel's threshold
       is unchanged, so that corner does not catch it.
   * - F7
     - The flow's figures could pass on a silent loss: nothing checked
       unclocked registers, unconstrained endpoints, annotated activity or
       slew, capacitance and fanout limits.
     - Medium
     - flow/report.tcl reports each, and bench/flow.py fails on a missing
       section or an unparsed number. The Liberty sets no fanout limit, so
       the SDC sets one (20) and a report without a fanout limit fails.
     - Rows flow_unclocked, flow_unconstrained, flow_recovery,
       flow_removal, flow_slew, flow_capacitance, flow_fanout and
       flow_activity, all met in the CI run of 138d578 (0, 0, 96.329 ns,
       0.094 ns, 0, 0, 0 and 100%).
   * - F8
     - The 50 us limit was a count of clocks with no clock tolerance. Run
       again: windows 2 with reset_len 40 and sample 120 was accepted and
       ran 498-clock periods, 50.3 us at 9.9 MHz.
     - Medium
     - clk is given as 9.9 to 10.1 MHz. MAX_PERIOD is 495 clocks (50.0 us
       at 9.9 MHz), the flow times the sequencer at 99 ns, and settling at
       the register rule's edge is judged at 99 ns.
     - logic_bench (495 accepted, 496 refused). register_settle at
       10.1 MHz with sample - cal_step at 25 clocks and the 20 fC setting.
   * - F9
     - A write in either of the last two clocks of a master period acted one
       period late (run again on the old sequencer). The hit counter's clear
       acted at once with no reason given. The period rule was a 12 by 12
       multiplier.
     - Minor
     - The active copy is taken on the edge after mr rises, so a write
       accepted up to that edge acts from the period it starts. The clear
       stays immediate, with the reason in the register comment and the
       datasheet. The rule reads a table of the largest slot for each
       window count (740 cells became 707, because synthesis had already
       shrunk the multiplier).
     - logic_bench (a write on the period's last clock and one on the
       first clock after mr rises).
   * - F10
     - The datasheet read as a verification report and gave no port
       timing, clock range, reset latency or routing rules.
     - Minor
     - The datasheet is written for integration: pins, clock, reset and
       port timing, a timing diagram from a sequencer run, the register map,
       programming and checking the threshold, characteristics, what is
       drawn, routing near the core and limitations. The README and the
       design notes keep the rest.
     - ``make plots`` (doc/sequencer_timing.png from tb/diagram_tb.sv).
   * - G1
     - At ff, 1.7 V, 85 C, near either end of its range, the integrator lost
       gain: 4.5 fC missed, errors +1.69 to +2.28 fC (run again).
     - Serious
     - Cf 0.65 pF, tops lvt 18/1.
     - held rows at the three corners and at 1.7 V, 85 C.
   * - G2
     - Documents kept Cf 0.5 pF figures: sigma 0.150, noise 0.142/0.120/0.166
       fC, against 0.196 and 0.159/0.135/0.186 fC.
     - Medium
     - Results, Characteristics, quiet-sensor margin, routing, crossings.
     - CI run of 4967aad; crossings record of 699935f.
   * - G3
     - Held-bench error given as the error near the ends; at +198 fC built by
       ordinary packets, ff_hot_lv, the threshold was +0.195 fC off, against
       +0.057 (run again).
     - Medium
     - Error rows withdrawn from the documents.
     - Held deck, loads +130, 4.5, 4.5, 4.5 fC, core extracted (not kept).
