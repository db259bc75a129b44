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
| divider | 36 rhigh segments, a PMOS power-down switch at the top, and a mid tap at 18.5 d |
| comparator | PMOS-input StrongARM with two input pairs, set-reset latch and 4-bit capacitor trim |
| flash | 18 comparators on their threshold taps and the test input switches |
| dac_select | DAC and Y/2 tap switches decoded by series pairs straight from the set-reset latches' complementary outputs |
| phase_gen | EN synchroniser, clock gate, reset release count, non-overlapping phases, ping-pong toggle, comparator clock and supply header, in hand-written transistor logic |
| tgate | transmission gate |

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

Every figure below is a schematic figure (no layout is drawn yet) from `signoff sim signoff/palisade.toml BENCH` runs of this revision; the real-number model is not built, so there is no model figure yet. Unmet rows are listed with their reasons in `signoff/pending`, which CI prints.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| SNDR at -4 dBFS, transistors | >= 72 dB | not measured | | | tran_sndr |
| DC transfer error | <= 1 %FS | not measured | not measured | not measured | dc_transfer |
| wake-up time | <= 3 us | not measured | not measured | not measured | wakeup |
| bias start-up | <= 1 us | 0.317 us | 0.411 us | 0.274 us | bias_startup |
| power-down current | <= 2 uA | | | 0.624 uA | powerdown |
| pin current in power-down, worst pin | <= 10 nA | 1.05 nA | 0.005 nA | 100.1 nA | powerdown |
| phase margin, integrator 1 | >= 55 deg | 86.8 | 102.4 | 72.6 | ota_loop |
| phase margin, integrator 2 | >= 55 deg | 63.8 | 74.2 | 58.8 | ota_loop |
| CMFB phase margin, integrator 1 | >= 45 deg | 55.1 | 52.8 | 57.5 | ota_loop |
| CMFB phase margin, integrator 2 | >= 45 deg | 70.6 | 67.5 | 72.9 | ota_loop |
| phase-2 unity-gain frequency, integrator 1 / 2 | (settling) | 33.2 / 20.5 MHz | 21.9 / 14.8 MHz | 46.8 / 26.2 MHz | ota_loop |
| OTA DC gain, integrator 1 / 2 | (model input) | 55.0 / 54.6 dB | 56.6 / 56.1 dB | 52.9 / 52.5 dB | ota_loop |
| full-scale step left at phase end, integrator 1 / 2 | <= 0.1 % | 0.012 / 0.0006 % | 0.018 / 0.023 % | 0.005 / 0.023 % | integrator_settle |
| output common mode settled after enable, integrator 1 / 2 | <= 1.3 us | 1.06 / 2.93 us | 1.21 / 1.06 us | 0.74 / 3.09 us | ota_start |
| phase non-overlap | >= 5 ns | 10.2 ns | 18.9 ns | 6.3 ns | phase_gen |
| loop release after EN | >= 1.3 us | 1.72 us | 1.73 us | 1.57 us | phase_gen |
| held injection error / droop | <= 25 % / 0.5 mV | 4.2 % / 0.0001 mV | 9.6 % / 0.0000 mV | 1.0 % / 0.026 mV | injection_hold |
| trim span and step | >= 30 mV, 4.3 to 5.7 mV | stops | | | trim_range |

"not measured" means that no run of the whole modulator with this revision's blocks has reached its figure: ngspice stops with "timestep too small" during conversion (at 5.79 us in the tt timing run). "stops" means that ngspice ends the bench before a figure is printed. The power-down current at ff_hot is split as logic 0.483 uA, integrator 1 0.052 uA, integrator 2 0.041 uA, injection 0.047 uA and bias 0.002 uA. The delayed injection capacitors draw 280 to 369 fF of charge per volt of error change from the virtual ground (injection_hold), against 320 fF nominal.

The leakage figures behind the power-down design are in doc/leakage.md, the design review's findings and their coverage in doc/design_review.rst, and the failures met while designing in doc/design_notes.md.

## Running it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Tcl 8.6 with tcllib, GNU make and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

The main job converts a -4 dBFS tone with the whole modulator in transistors at the typical corner and prints its spectrum figures:

```
make spectrum
```

The tests of the measurement procedures run with:

```
make test
```

`make signoff` runs every configuration in `signoff/` at every corner, as CI does (`.ci/run`).

## CPU

`make cpu` runs the whole modulator from EN to release and then 10 converting clocks at tt, and prints the MOS count, timepoints a clock, iterations a timepoint and seconds a clock of the converting clocks. The modulator has 976 MOS (flash 502, dac_select 144, phase_gen 121, injection 76, the two integrators with their OTAs 118, bias 14, divider 1). In this revision's run the start ran at 290 timepoints a clock, 4.0 iterations a timepoint and 7.9 s a clock with other simulations sharing the machine, but ngspice stopped with "timestep too small" at 5.79 us, 0.1 clock before the end, so `make cpu` prints no converting figure and fails. Up to the stop the converting clocks took about 24 s each at 8.8 iterations a timepoint.

| run | clocks | seconds a clock | wall time on 8 cores |
|---|---|---|---|
| make cpu, start to release, tt | 8.6 | 7.9 | 68 s |
| make cpu, converting, tt | 10 | about 24 (stops at 5.79 us) | |
| CI, `signoff run` of signoff/palisade.toml on a clean clone | | | 1485 s (SIGNOFF OPEN), with the whole-modulator runs stopping early |

Each whole-modulator bench sets its minutes (tran_sndr 40, dc_transfer 30, the others 20), which bounds CI's wall time while the whole-modulator runs stop early.
