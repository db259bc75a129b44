Design review
=============

The plan of palisade-sigma was reviewed before design work by reviewers who had no part in it, and a second review of the plan followed with the first transistor circuits. Each finding is listed with its failing case, its severity, the fix taken and the test or run that covers it. Figures quoted here name their run in the README's results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the input on a DAC level, a small input-to-DAC mismatch, reset residue or finite OTA gain moves the loop off a still state, so a wake-up time judged on a still loop becomes the record length.
     - blocking
     - The wake-up time is judged against the loop equations replayed from the run's own DOUT, input and previous state, and the output common modes against their final values.
     - Row ``wakeup`` at every corner; row ``wakeup_off_level`` with the input 2 mV off the DAC level 4/9; tcltest cases ``replay-1`` to ``replay-7`` (exponential settling within one clock, a 2% integrator gain error and a swapped DOUT polarity that never settle, a truncated record that fails).
   * - R2
     - The loop was released before the OTAs had settled, and EN raced the clock.
     - major
     - EN is synchronised by two flip-flops, the clock is gated by ``sg13g2_lgcp_1``, and the loop is held in reset for four gated clocks after the synchroniser, so release comes about 1.9 us after EN.
     - Row ``wakeup_enable_phase`` with EN just after a falling edge, just before a rising edge and with the clock high; rows ``integrator_start1`` and ``integrator_start2`` bound the OTA and CMFB settling.
   * - R3
     - A keep-or-clear search at the tap leaves a one-sided residual up to a full step.
     - blocking
     - The tester drives half a nominal step above the tap, so the search rounds to the nearest code; the step must stay between 4.3 and 5.7 mV.
     - ``trim`` and ``trim_range`` on comparators 0, 9 and 17 with the half-step drive; the step is still outside its window at the corners and is listed in signoff/pending.
   * - R4
     - The threshold taps' common mode, 18.5 d, sits 11 mV above V2's, which moves the end thresholds outward when one input pair dominates.
     - major
     - Each comparator takes one side of V2 against that side's tap, and the second integrator's output common mode is set to 18.5 d from a tap between t18 and t19, so both pairs are balanced at the threshold.
     - ``trim`` on comparators 0, 9 and 17; row ``test_mode_threshold``.
   * - R5
     - The power-down budget did not hold at the estimated leakage.
     - major
     - Leakage was measured first (doc/leakage.md). Flash, selection, injection logic and phase drivers sit behind a minimum-length header; the divider is switched at its top, so every tap falls to VSS in power-down.
     - Row ``powerdown_current`` at ff_hot, with the current of each block printed.
   * - R6
     - The noise budget left out the second integrator.
     - major
     - Every capacitor of the second integrator and of the injection network uses a 2Cu unit.
     - Row ``sndr_peak`` on the model, not built yet (signoff/pending).
   * - R7
     - A held injection capacitor leaks at ff_hot while its plate floats far from the common mode.
     - major
     - Each delayed capacitor stores C (V2 - Y/2) between V2 and its own Y/2 tap; during the hold its tap plate is parked on t18, so the floating plate sits within the error of the common mode.
     - Row ``injection_droop`` at every corner.
   * - R8
     - Tap-select leakage at ff_hot and the mid-rail dead zone at ss_cold squeeze the DAC switches.
     - major
     - Switch length 0.3 um, chosen at ss_cold for mid-rail conduction; widths sized for 1.12 pF at ss_cold.
     - Row ``dc_mean`` at +/-0.5 and 0 of full scale at every corner: at most 0.174 %FS in CI of this revision, after the divider's power-down switch moved to the foot of the string (its PMOS at the top had shortened the DAC span by up to 4.4%).
   * - R9
     - The CMFB preset had nothing valid to preset to in power-down.
     - major
     - The CMFB capacitors are preset to VSS, which is their operating charge, and the output common mode is brought up by the CMFB after enable without a keeper current.
     - Rows ``integrator_start1``, ``integrator_start2``; ``wakeup`` prints both output common modes.
   * - R10
     - CI time was planned on 200 timepoints a clock.
     - major
     - A timing run set the record lengths; the README keeps the CPU table.
     - CI log wall times against the README's CPU table.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - DAC level mismatch of the 36 segments enters unshaped and is missing from the SNDR budget, the model and the benches.
     - major
     - Not built yet: the model is to take its tap voltages from a fixed-seed mismatch run of the divider and judge the worst sample, with a DAC share in the noise budget.
     - signoff/pending (model).
   * - 2
     - The trim FSM and the tester have no handshake, so a search starts before the drive has settled on the next comparator's level.
     - major
     - Not built yet: the FSM is to wait for a start input after the tester has settled the level, and to flag each search's end; its bench is to delay the level change.
     - signoff/pending (trim FSM).
   * - 3
     - If RSTL also held the flash in precharge, trim mode would never see a decision.
     - major
     - Only the start-up count holds the comparator clock; RSTL resets the loop alone.
     - Row ``test_mode_threshold``: whole modulator with RSTL and TEST high, DOUT[9] follows the tester drive across its threshold.
   * - 4
     - Threshold taps centred on 18.5 d use up the end comparators' trim range.
     - major
     - The second integrator's output common mode is 18.5 d, and the tester drives at 18.5 d (0.411 V).
     - ``trim`` on comparators 0 and 17.

Review of the first cut
-----------------------

The landed first cut was read netlist by netlist and its whole-modulator deck was timed with the simulator's statistics. The repairs below are in this revision; figures name the bench that made them and are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The whole modulator took 35 s of CPU a clock (1570 MOS, 611 timepoints, 4.1 iterations each), about 20 CPU-hours for CI.
     - blocking
     - 911 MOS: the phase generator is hand-written transistor logic with single-ramp delays (109 MOS against 517 in kit cells), the tap selection is decoded by series switches straight from the set-reset latches' complementary outputs (144 MOS against 292), one clock inverter drives the whole flash, the comparator's set-reset latch is six devices, and the injection switches and decode are single devices where the node allows (76 MOS). The decks factor the matrix with KLU and take a 2 ns maximum step, against a NaN stop at ss_cold (doc/design_notes.md, "One failed Newton solve ends a run"). ``make cpu`` at tt: 802 timepoints and 3.32 iterations a converting clock, 12.24 s a clock with two other simulations on the 8 cores. The slice's trim decks dropped their forced-step window, which took the 90 trim samples from about 270 s to 60 to 90 s each. Not met: CI ran 4194 s on 8 cores in its run of this revision (6763 s in the previous one), against 60 minutes; the 273-clock spectrum run alone takes 3818 s and now sets the wall time.
     - ``make cpu`` (MOS count, timepoints a clock, iterations a timepoint, seconds a clock, in the README's CPU table); CI's own wall time.
   * - R12
     - ngspice stopped at ss_cold in power-down (NaN operating point) and at the enable edge.
     - blocking
     - The gated supply is pulled to VSS in power-down, the bias core sits behind a PMOS header with every core node held at VSS, and every integrator and injection plate has a keeper in power-down. The later converting stops had two causes (doc/design_notes.md). The pulse clock source rounded its period start below the period at the 98th, 108th and 125th edges and skipped a breakpoint; the clock is now a PWL source whose period starts in the middle of the high phase. And a single Newton solve that fails ends a run, because the retry starts from the failed iterate; the simulator option `trtol=0.5` keeps the steps short enough at every edge.
     - Every whole-modulator bench at every corner it names (CI); ``bias_startup``, ``ota_start`` and ``integrator_settle`` run to their ends at every corner.
   * - R13
     - The second OTA's phase-2 loop bandwidth (3.9 to 6.6 MHz) left V2 unsettled when the flash latched, and the loop overloaded.
     - blocking
     - Both OTAs spend their power budget on bandwidth: phase-2 unity-gain frequencies of 21.9 to 46.8 MHz (integrator 1) and 14.8 to 26.2 MHz (integrator 2); a 12Cu capacitor holds the second integrator's feedback factor in phase 1.
     - ``ota_loop`` prints each phase's unity-gain frequency; rows ``integrator1_settling`` and ``integrator2_settling`` (at most 0.1% of a full-scale step left at the end of the phase, met at every corner, worst 0.018% and 0.023% at ss_cold).
   * - R14
     - The trim step follows the input pair's overdrive (4.9 to 5.8 mV at tt, 7.1 to 9.9 mV at ff_hot).
     - major
     - Not fixed. The slice now trims with gate-on-bit NMOS capacitors on one branch node against a balance device on the other, behind 3.5 um MIM capacitors on both branch nodes, which narrowed the spread but still follows the input pair's current over its transconductance: 3.1 to 3.6 mV a step at ss_cold, 4.5 to 5.0 mV at tt and 5.4 to 5.8 mV at ff_hot on the extracted slice (comparator.toml's ``trim_range``, comparator 9's taps). Three redesign rounds are recorded in doc/design_notes.md.
     - ``trim_range`` prints ``step0_mv`` to ``step3_mv``; rows ``trim_span``, ``trim_error`` and ``slice_trim_span`` in signoff/pending.
   * - R15
     - Comparator 0 sat more than 100 mV from its tap in 3 of 30 samples.
     - major
     - The tail edge kicked the taps through their source impedance (the string holds the charge for 3 to 4 ns), which moved comparators 0 and 17 by +65 to +70 and -48 to -60 mV with no mismatch. The reset is now released about 1 ns after the tail turns on, through a 40 um rhigh line from the comparator clock, so the input pairs turn on into held branch nodes and the kick has drained before the branches integrate. Comparator 0 then sits about 10 mV and comparator 17 about 2 mV from comparator 9's threshold at tt (slice harness, no mismatch). In CI's 30-sample runs every sample reached a figure: the offset sigma is 6.29, 4.19 and 8.35 mV at tt, ss_cold and ff_hot (met), and the error after trim is at most 5.91 mV, with 17 of 90 samples over 4 mV because of the trim step (R14).
     - Rows ``offset_sigma`` and ``trim_error`` (30 samples at each corner).
   * - R16
     - Power-down current was 1.965 uA at ff_hot against 2 uA.
     - major
     - Bias sinks on a switched foot and the bias core behind a header: bias and both integrators draw 0.095 uA at ff_hot.
     - Row ``powerdown_current``: 1.43 uA at ff_hot in CI of this revision, printed per block (divider 0.68 uA since its taps rest at VREF, logic 0.48 uA); the bench adds the reference currents with their own sign.
   * - R17
     - A post's error message was reported garbled, and ``make build`` did not regenerate the loop-gain deck.
     - minor
     - ``make build`` regenerates every generated deck each time.
     - tcltest case ``replay-8`` checks the message with its count substituted.
   * - R18
     - INP, INN, ATP and ATN were loaded in power-down through half-on PMOS switches (96 nA and 7.0 uA at tt).
     - major
     - Every PMOS switch gate is driven from the always-on supply by gates whose inputs are 0 in power-down, so it sits at VDD; every NMOS gate sits at VSS.
     - Row ``pin_leakage`` (at most 10 nA a pin): 3.75 nA at ff_hot, 0.027 nA at tt, 0.0016 nA at ss_cold (CI of this revision), with the first integrator's bottom plates held at the pins and the feedforward plates at the reference in power-down.
   * - R19
     - Trim ran at 0.400 V while the flash works at 18.5 d (0.411 V).
     - major
     - The trim command, ``trim_range`` and the tester drive all use 18.5 d, computed once in each.
     - ``trim`` and ``trim_range`` on comparators 0, 9 and 17.
   * - R20
     - The transistor spectrum could not see HD3 (tone in bin 3 of 256).
     - major
     - The tone sits in bin 2 of the 256-clock record (25 kHz), so HD3 falls at 75 kHz in the band.
     - tcltest cases ``sndr-8`` (the ideal loop plus -66 dBc HD3 reads 64 to 66.5 dB), ``sndr-9`` and ``sndr-10`` (the same harmonic with the tone in bin 3 reads 72 to 75 dB).
   * - R21
     - ``figure_test_mode`` was called but never defined.
     - major
     - Written: comparator 9's threshold from the last low and first high decision over a rising ramp, with its neighbours checked on their sides.
     - tcltest cases ``test_mode-1`` to ``test_mode-8`` on synthetic ramps, one with every decision low until the release; row ``test_mode_threshold``.
   * - R22
     - ``injection_hold`` could not see a wrong stored charge, and the decode made before it broke.
     - major
     - The bench alternates the error's sign every cycle and prints each capacitor's held value against the applied error and the charge drawn in each phase 2; the park switch now opens when the toggle moves and closes with phase 2, a full non-overlap after the sampling switch opens.
     - Rows ``injection_store`` (held error 1.0 to 9.6%, at most 25%; a capacitor storing V2 against the common mode reads about 800%) and ``injection_droop`` (0.026 mV worst, at ff_hot); tcltest cases ``hold-1`` to ``hold-5``.

Review of the converting modulator
----------------------------------

The converting modulator's spectrum run at tt was repeated with both integrators' outputs and the DAC and injection lines saved, and the loop equations were replayed on that record clock by clock. The injection network, the first integrator and the phase generator were run alone, and the trim's physics was worked through. Figures name the bench that made them; all are schematic figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Each DAC level's two taps were reached through selection paths of unequal resistance (6.3 to 9.4 kohm on t10 and t12 against 1.2 to 4.4 kohm on t24 and t26), while a common current still flows into both DAC lines at the end of phase 2, so the levels at +/-3 and +/-4 were about 0.45 mV off in the tt spectrum record (HD3 at -68.3 dB).
     - blocking
     - The two paths of every level are sized to equal resistance at each corner (within 162, 145 and 278 ohm at tt, ss_cold and ff_hot), with no device added. The row is not met yet: what is left is a static per-level error of 0.12 to 0.26 mV, part of it on the taps themselves. A string of half the resistance could not be judged, because the bench's test-mode stepping skipped a level at every corner (R25).
     - Row ``sndr_transistor``, met at 76.68 dB at tt in CI, with a per-level residual of 0.131 mV at most in the same record (tran_sndr's post, ``dac_residual_mv``, tcltest cases ``replay_levels-*`` on synthetic ideal-loop records). Row ``dac_settle`` (at most 1e-4 of full scale; 2.25e-4 at ss_cold and 3.27e-4 at ff_hot in CI, 1.52e-4 at tt in a ``signoff sim`` run where CI's tt run skipped a level, against 1.24e-3 at tt before), pending.
   * - R24
     - The comparator tails started 70 ps (tt) and 39 ps (ff_hot) after the second integrator's virtual-ground switches opened, and nothing measured the direct and delayed injection paths apart.
     - blocking
     - The flash clock comes from the late-phase ramp, so the tails start 1.43 to 4.58 ns after p2e falls, with no device added. A bench with OTA2, the injection network and the clocked flash on V2 holds the error's sign for whole cycles and fits both paths apart, with a leak of V2. The 12Cu hold capacitor now leaves the virtual ground on the early phase-2 edge.
     - Rows ``flash_clock_lag`` (at least 1 ns) and ``injection_balance`` (at most 5%; 1.57% at tt, 1.66% at ss_cold, 2.61% at ff_hot); the wake-up rows stay pending, their remaining misses traced to the flash's kick on V2 (R25).
   * - R25
     - A comparator's threshold follows the impedance it is driven from. Through the TEST path comparator 9 reads +19.35 mV against about +7 mV for the slice alone; in the flash on its divider the end comparators sit 76 to 108 mV from their taps at tt, the tail edge pushes every tap up 70 to 160 mV and V2 dips by 16 to 20% of itself, and the V2 and test switches give the input pairs different source resistances.
     - blocking
     - Not fixed in this revision. Runs outside sign-off point at a tail held at VSS in reset with the branches released about 8 ns after the edge, and matched V2 and test switches; each needs the drawn slice redrawn.
     - Row ``threshold_source`` (at most 1 mV between the test path and V2 for comparators 0, 9 and 17; 17.43 mV at tt, 43.65 mV at ff_hot), pending.
   * - R26
     - No sizing of a branch-capacitor trim meets the plan's 4.3 to 5.7 mV step window, since the step follows I/gm.
     - blocking for the plan's window
     - The window is dropped and the locked span and error rows stand. The search through the TEST path with a drive offset chosen from each corner's step is not built yet.
     - Rows ``trim_error`` and ``trim_span``, pending with their figures.
   * - R27
     - The spectrum figure moved with the simulator's tolerance: 64.79 dB at CI's options against 68.21 dB at reltol=1e-4 with trtol=0.5 on the same revision.
     - blocking for the row's meaning
     - The step is set by ngspice's charge tolerance floor. With chgtol=1e-16 the previous revision reads 68.21 dB at reltol=1e-3 and at reltol=1e-4 (trtol 0.5 and 5), the same as the tightest earlier run, so that figure is converged. Those options cost 2.1 times CI's CPU (2000 timepoints a clock), more than CI's 120 minutes allow for the 273-clock record, so CI keeps its options. This revision reads 76.68 dB at CI's options and was not run at the tighter floor, so its converged figure is not known.
     - The two chgtol=1e-16 runs at tt in doc/design_notes.md ("Spectrum figure set by the simulator's charge tolerance"), with their options, figures and CPU; row ``sndr_transistor``, pending.
   * - R28
     - The power-down pin current row and the operating conditions did not state their input drive.
     - documents
     - The row names mid-scale inputs, and the datasheet gives the source resistance and asks for a buffer.
     - README, "Results", and datasheet, "Operating conditions".
