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
     - Row ``dc_mean`` at +/-0.5 and 0 of full scale at every corner.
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
