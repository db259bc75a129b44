# palisade-sigma

palisade-sigma is a fully differential third-order delta-sigma modulator hard macro for IHP SG13G2. It converts a +/-0.8 V differential input at Fs = 3.2 MHz with an oversampling ratio of 16 (100 kHz band) into an 18-comparator thermometer code, from a 1.08 to 1.32 V supply and a 0.8 V reference, between -20 and 105 C. It sits on a processor die, where the power controller wakes it for each telemetry sample, so it starts within a few microseconds of EN, and its flash carries a production offset trim.

Two delayed switched-capacitor integrators form a second-order loop. The analog quantization error of the flash (V2 minus its Y/2 level) is injected passively into the second integrator, once directly and once a cycle later with opposite sign, which turns the noise transfer function into (1 - z^-1)^3. All DAC, injection and threshold levels come from one Kelvin divider of 36 equal rhigh segments.

```
            +-------------------------- DAC1 level Y ----------------------------+
            |                               +------------- DAC2 level Y -----+   |
INP/INN ----+--> [integrator 1] -- V1 --> [integrator 2] -- V2 --+--> [flash] -+---> DOUT[17:0]
            |     10Cu / 20Cu             4Cu / 4Cu       |      |    18 StrongARM
            +---- X/2 feedforward 2Cu ------------------->+      |    4-bit trim each
                                                          |      |
                                   [injection] <----------+------+   e[n] - e[n-1]
                                   direct 4Cu, delayed A/B 4Cu

VREF --> [divider 36 x rhigh] --> t0..t36 --> [dac_select] --> DAC and Y/2 levels
CLK, EN, RSTL --> [phase_gen] --> phases, reset release, comparator clock, gated supply
                  [bias] --> OTA currents
```

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the device.

| cell | content |
|---|---|
| palisade | top level on its pins |
| palisade_core | every block wired, one supply port per block so that benches can measure the current of each |
| integrator1, integrator2 | bottom-plate switched-capacitor integrators around an OTA |
| ota, ota2 | two-stage Miller OTA with switched-capacitor CMFB, anti-latch devices and power-down |
| bias | constant-gm bias on rppd with a start-up branch |
| injection | direct and ping-pong delayed injection capacitors, with their phase decoding |
| divider | 36 rhigh segments from VREF, an NMOS power-down switch at the foot, and a mid tap at 18.5 d |
| comparator | PMOS-input StrongARM with two input pairs, set-reset latch and 4-bit capacitor trim |
| flash | 18 comparators on their threshold taps and the test input switches |
| dac_select | DAC and Y/2 tap switches decoded by series pairs straight from the set-reset latches' complementary outputs |
| phase_gen | EN synchroniser, clock gate, reset release count, non-overlapping phases, ping-pong toggle, comparator clock and supply header, in hand-written transistor logic |
| tgate | transmission gate |

The trim-search FSM is synthesisable SystemVerilog in `rtl/trim_fsm.sv`, a separate block beside the macro that drives TRIM during the tester's search and passes the fuses to it in normal operation (ports and timing in doc/datasheet.md). `rtl/flash_comparator.sv` is the real-number comparator that its bench uses. The FSM goes through the kit's stock OpenROAD flow with `flow/config.mk`, `flow/constraint.sdc` and `scripts/trim_fsm_flow.tcl`.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VREF | reference | 0.8 V, feeds the divider |
| INP, INN | analog in | 0.4 V common mode, +/-0.8 V differential full scale |
| CLK | in | 3.2 MHz, high is phase 1 |
| EN | in | high converts, low is power-down |
| RSTL | in | high holds both integrators in reset; the flash keeps converting |
| TEST | in | high connects the flash inputs to ATP and ATN |
| ATP, ATN | analog in | tester drive of the flash inputs, at 0.411 V common mode (18.5 d) |
| TRIM[71:0] | in | TRIM[4k+3:4k] is the code of comparator k, 8 is zero shift |
| DOUT[17:0] | out | thermometer code, DOUT[k] is comparator k, valid on the falling CLK edge |

## Results

Every figure below is a schematic figure (only the comparator slice is drawn, and the modulator still simulates its schematic) unless its run names the extracted slice. The real-number model's loop core is built but not yet characterised from the blocks, so no row has a model figure yet. Unmet rows are listed with their reasons in `signoff/pending`, which CI prints.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| SNDR at -4 dBFS, transistors | >= 72 dB | 76.68 dB | | | tran_sndr |
| DC transfer error, vin_fs -0.5 / 0 / 0.5 | <= 1 %FS | at most 0.260 % | at most 0.260 % | at most 0.174 % | dc_transfer |
| wake-up time | <= 3 us | 6.30 us | 6.61 us | no settled clock in 28 | wakeup |
| wake-up, input 2 mV off a DAC level | <= 3 us | 5.05 us | 2.86 us | no settled clock in 28 | wakeup |
| wake-up, EN at three clock phases | <= 3 us | 6.20 to 6.40 us | | | wakeup |
| active power | <= 300 uW | 224.8 uW | | | power |
| bias start-up | <= 1 us | 0.317 us | 0.411 us | 0.274 us | bias_startup |
| power-down current | <= 2 uA | 0.036 uA | 0.008 uA | 1.44 uA | powerdown |
| pin current in power-down, worst pin, INP and INN at 0.4 V | <= 10 nA | 0.027 nA | 0.0016 nA | 3.75 nA | powerdown |
| phase margin, integrator 1 | >= 55 deg | 86.8 | 102.4 | 72.6 | ota_loop |
| phase margin, integrator 2 | >= 55 deg | 63.8 | 74.2 | 58.8 | ota_loop |
| CMFB phase margin, integrator 1 | >= 45 deg | 54.3 | 52.1 | 56.4 | ota_loop |
| CMFB phase margin, integrator 2 | >= 45 deg | 58.4 | 57.6 | 56.7 | ota_loop |
| phase-2 unity-gain frequency, integrator 1 / 2 | (settling) | 33.2 / 20.5 MHz | 21.9 / 14.8 MHz | 46.8 / 26.2 MHz | ota_loop |
| OTA DC gain, integrator 1 / 2 | (model input) | 55.0 / 54.6 dB | 56.6 / 56.1 dB | 52.9 / 52.5 dB | ota_loop |
| full-scale step left at phase end, integrator 1 / 2 | <= 0.1 % | 0.014 / 0.004 % | 0.020 / 0.047 % | 0.005 / 0.051 % | integrator_settle |
| output common mode settled after enable, integrator 1 / 2 | <= 1.3 us | 1.06 / 0.90 us | 1.21 / 0.90 us | 0.75 / 0.75 us | ota_start |
| phase non-overlap | >= 5 ns | 9.9 ns | 19.5 ns | 6.6 ns | phase_gen |
| loop release after EN | >= 1.3 us | 1.72 us | 1.73 us | 1.57 us | phase_gen |
| comparator clock after the second integrator's virtual ground opens | >= 1 ns | 2.40 ns | 4.58 ns | 1.43 ns | phase_gen |
| held injection error / droop | <= 25 % / 0.5 mV | 5.4 % / 0.0001 mV | 10.1 % / 0.0000 mV | 1.6 % / 0.026 mV | injection_hold |
| direct against delayed injection path | <= 5 % | 1.57 % | 1.66 % | 2.61 % | injection_balance |
| DAC level error at the end of phase 2, after gain and offset | <= 1e-4 of full scale | no figure (level +8 skipped in test mode) | 2.25e-4 | 3.27e-4 | dac_settle |
| trim span, schematic slice | >= 30 mV | 37.3 mV | 27.1 mV | 42.3 mV | trim_range |
| trim step, schematic slice | 4.3 to 5.7 mV | 5.41 to 6.37 mV | 4.06 to 4.77 mV | 6.10 to 7.05 mV | trim_range |
| trim span, extracted slice | >= 30 mV | 30.6 mV | 21.5 mV | 36.9 mV | trim_range (comparator.toml) |
| trim step, extracted slice | 4.3 to 5.7 mV | 4.49 to 5.00 mV | 3.14 to 3.56 mV | 5.36 to 5.83 mV | trim_range (comparator.toml) |
| pre-trim offset sigma, comparator 9, 30 samples | <= 10 mV | 6.29 mV | 4.19 mV | 8.35 mV | trim |
| threshold error after trim, 30 samples | <= 4 mV | | | 5.91 mV worst, 17 of 90 over | trim |
| comparator 9's threshold in test mode | <= 11.1 mV | 22.35 mV | | | test_mode |
| thresholds of comparators 0, 9, 17 through the TEST path against through V2 | <= 1 mV | 17.43 mV | no figure (singular matrix) | 43.65 mV | threshold_source |
| trim-search FSM bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | | | trim_fsm (RTL) |
| FSM routing violations, worst setup / hold slack with 5% derate | 0, >= 0 ns | 0, 184.6 / 0.132 ns (slow and fast corners) | | | trim_fsm_flow (routed) |

The figures come from CI's run of this revision (`.ci/run` on a clean clone, sign-off 5718 s), the extracted trim rows from signoff/comparator.toml in the same run; a blank cell is a corner that the row does not name or that CI's table does not break out. Every whole-modulator run reached its end at every corner.

The spectrum row is met at 76.68 dB with the two selection paths of every DAC level sized to equal resistance (doc/design_notes.md, "DAC levels settled unequally on their two lines"); the first integrator's replayed per-level residual in the same record is 0.131 mV at most, against 0.45 mV before, and its input gain error -0.38%. The figure is at CI's simulator options, whose charge tolerance floor is loose. On the previous revision a floor of 1e-16 C raised the figure from 64.79 to a converged 68.21 dB at 2.1 times the CPU, which CI cannot afford for 273 clocks; this revision was not run at the tighter floor, so its converged figure is not known (doc/design_notes.md, "Spectrum figure set by the simulator's charge tolerance").

The wake-up rows got worse in this revision (3.49 us at tt before). The comparator clock now starts the tails after the second integrator's virtual ground opens, and the 12Cu hold capacitor leaves on the early edge; the remaining misses follow the flash's kick, which dips V2 by 16 to 20% of itself at each decision and is the same fault that makes thresholds follow their source impedance (threshold_source, doc/design_notes.md, "The flash kick shrinks V2 at the decision"). The comparator is not changed yet. The delayed injection capacitors' charge and the power-down split are as in the design notes.

The power-down pin current row holds for inputs at mid-scale, as the powerdown bench drives them. With a full-scale input held through power-down, the pin held at 0 V draws more than the 10 nA of that row, because the first integrator's DAC switches then hold the reference against it.

The leakage figures behind the power-down design are in doc/leakage.md, the design review's findings and their coverage in doc/design_review.rst, and the failures met while designing in doc/design_notes.md.

## Running it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Magic 8.3, Tcl 8.6 with tcllib, GNU make, Icarus Verilog, Yosys with its built-in slang reader, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

The main job converts a -4 dBFS tone with the whole modulator in transistors at the typical corner and prints its spectrum figures:

```
make spectrum
```

The tests of the measurement procedures run with:

```
make test
```

`make signoff` runs every configuration in `signoff/` at every corner, as CI does (`.ci/run`).

## Comparator layout

The comparator slice is drawn by `layout/comparator.tcl` with the kit's Magic device generators alone, and the same script stacks eighteen slices into the flash column, every other one flipped so that like rails meet. `make build` writes both into `build/layout/`, each in its own Magic run, and `make layout-figure` redraws `doc/comparator_layout.png` from them. The devices are one line each at the top of the script, and the rows are placed from those sizes, so a new sizing is a one-line edit there. `signoff/comparator.toml` judges both cells.

| cell | size | DRC | LVS |
|---|---|---|---|
| comparator | 23.3 x 22.2 um | no violation | 28 devices, 14 ports match |
| comparator_array | 32.3 x 400.4 um | no violation | 504 devices, 132 ports match |

Inside the slice the four input devices and two dummies share one common-centroid row, and the cross-coupled pairs, the reset devices, the trim units and their balance device, and the branch capacitors are drawn as mirror images, so dl and dr, and ol and or, carry the same wiring. The branch and tail capacitors sit on Metal5 and TopMetal1 over the trim row, and the reset delay line runs below it. In the column the supplies, V2, the clocks and the eighteen tap lines run vertically on Metal4, and each slice's four trim bits and two outputs leave on Metal3 on the right.

## CPU

`make cpu` runs the whole modulator from EN to release and then 10 converting clocks at tt, and prints the MOS count, timepoints a clock, iterations a timepoint and seconds a clock of the converting clocks. The modulator has 911 MOS (flash 448, dac_select 144, phase_gen 109, injection 76, the two integrators with their OTAs 119, bias 14, divider 1). Every bench runs with `trtol=0.5` and factors its matrix with KLU, both as simulator options in signoff/palisade.toml (doc/design_notes.md, "One failed Newton solve ends a run" and "The solver option never reached ngspice").

| run | clocks | timepoints a clock | iterations a timepoint | seconds a clock |
|---|---|---|---|---|
| make cpu, converting, tt, this revision, alone on the 8 cores | 10 | 867 | 3.35 | 13.65 |
| make cpu, converting, tt, the same revision during CI, 3 to 8 other simulations | 10 | 867 | 3.35 | 19.10 |
| make cpu, converting, tt, previous revision (2 ns maximum step), 2 other simulations | 10 | 802 | 3.32 | 12.24 |
| make cpu, converting, tt, the revision before (5 ns maximum step), about 15 other simulations | 10 | 738 | 3.45 | 9.95 |
| the timing deck with `trtol=1` and KLU, previous comparator, 4 to 6 other simulations | 10 | 569 | 3.55 | 9.3 |
| the same deck with `trtol=1` and the default solver | 10 | 569 | 3.56 | 13.0 |

A converting clock costs 12 to 14 s at `trtol=0.5` with a 2 ns maximum step on a quiet machine (this revision's circuit changes added 8% to the timepoints of a clock), and CI runs about 1900 whole-modulator clocks besides 90 trim samples. This revision adds dac_settle (45 clocks, about 600 s a corner), injection_balance (25 clocks of a block deck, about 240 s a corner), threshold_source (about 15 minutes a corner) and the FSM's flow (about 9 CPU minutes), about 1.5 CPU-hours in all, so CI's CPU rose to about 9.5 CPU-hours instead of falling toward 4. The spectrum run took 235,402 timepoints (862 a clock) in CI. The trim samples took about 5 minutes each until the slice decks dropped their forced-step window, and now take 60 to 90 s (doc/design_notes.md, "Latch held at its metastable point by long time steps"). CI's wall time is now set by the spectrum run, 273 clocks in 3818 s, which starts first and ends last, so it stays above the 60 minutes it is meant to fit in until a clock costs about 8 s. The long whole-modulator benches set their minutes from these figures (tran_sndr 150, dc_transfer 80, test_mode 40, wakeup 30, the others 20). CI's own wall time is given with the closing run of each revision below.

| CI run | wall time on 8 cores | verdict |
|---|---|---|
| `signoff run` of signoff/palisade.toml, previous revision, clean clone | 1485 s | SIGNOFF OPEN, whole-modulator runs stopping early |
| `signoff run` of signoff/comparator.toml and signoff/palisade.toml, previous revision, clean clone | 2899 s | SIGNOFF OPEN for both, whole-modulator runs stopping early |
| `signoff run` of signoff/comparator.toml and signoff/palisade.toml, previous revision, clean clone | 6763 s | SIGNOFF OPEN for both, every failing item pending, every run to its end |
| `.ci/run` whole (install, build, tests and both sign-offs), previous revision, clean clone | 4194 s, of which sign-off 4185 s | SIGNOFF OPEN for both, every failing item pending, every run to its end |
| `.ci/run` whole, this revision, clean clone, beside two other simulations for its first 85 minutes | about 5727 s, of which sign-off 5718 s | SIGNOFF OPEN for both, every failing item pending, every run to its end |
| `.ci/run` whole, the same circuits and benches after a documentation change, clean clone, nothing else on the machine | about 6270 s, of which sign-off 6258 s (spectrum run 4695 s for the same 235,402 timepoints) | SIGNOFF OPEN for both, every failing item pending, every run to its end |
