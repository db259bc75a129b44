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
| dac_select | thermometer-to-level decoding and the DAC and Y/2 tap switches |
| phase_gen | EN synchroniser, clock gate, reset release count, non-overlapping phases, ping-pong toggle, comparator clock and supply header (kit standard cells) |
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

Every figure below is a schematic figure (no layout is drawn yet) from `signoff sim signoff/palisade.toml BENCH` runs of this revision; the real-number model is not built, so there is no model figure yet. Unmet rows are listed with their reasons in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| SNDR at -4 dBFS, transistors | >= 72 dB | not measured | | | tran_sndr |
| DC transfer error | <= 1 %FS | not measured | stops | stops | dc_transfer |
| wake-up time | <= 3 us | loop overloads | stops | not measured | wakeup |
| bias start-up | <= 1 us | 0.354 us | 0.416 us | 0.302 us | bias_startup |
| active power | <= 300 uW | stops at 5.63 us | | | power |
| power-down current | <= 2 uA | | | 1.965 uA | powerdown |
| phase margin, integrator 1 | >= 55 deg | 62.0 | 63.4 | 57.8 | ota_loop |
| phase margin, integrator 2 | >= 55 deg | 65.3 | 74.7 | 59.5 | ota_loop |
| CMFB phase margin, integrator 1 | >= 45 deg | 62.5 | 59.7 | 63.9 | ota_loop |
| CMFB phase margin, integrator 2 | >= 45 deg | 87.5 | 82.2 | 88.7 | ota_loop |
| OTA DC gain, integrator 1 / 2 | (model input) | 55.0 / 54.4 dB | 56.3 / 55.8 dB | 51.7 / 51.3 dB | ota_loop |
| output common mode settled after enable, integrator 1 / 2 | <= 1.3 us | 0.745 / 0.432 us | 0.745 / 0.589 us | 0.745 / 0.276 us | ota_start |
| trim span | >= 30 mV | 39.3 mV | stops | 66.8 mV | trim_range |
| trim step, bits 0 to 3 | 4.3 to 5.7 mV | 5.79, 5.56, 5.49, 4.92 mV | stops | 9.95, 7.07, 8.26, 8.39 mV | trim_range |
| held injection droop | <= 0.5 mV | 0.0007 mV | stops | 0.0013 mV | injection_hold |
| threshold through the pins in trim mode | <= 11.1 mV | not finished in 20 min | | | test_mode |

"stops" means that ngspice ends the run with "timestep too small" before a figure is printed; "loop overloads" means that the run completes but V2 swings to 0.94 of full scale, so the integrator updates never settle onto the loop equations. The power-down current is split as bias 0.28 uA, integrator 1 0.64 uA, integrator 2 0.66 uA, injection 0.01 uA, phase logic behind its header 0.37 uA and divider below 0.01 uA.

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

The whole modulator has about 1570 MOS (flash 532, phase_gen 517, dac_select 292, injection 104, the two integrators with their OTAs 112, bias and divider switch the rest). A 32-clock wake-up run at tt took about 16 minutes of one core while seven other runs shared the machine, about 30 s a clock, and an earlier timing of a single run gave 12 s a clock at reltol 1e-3. CI on 8 cores runs every bench at once, so the transistor spectrum (273 clocks) and the DC transfer runs (139 clocks each) are capped at 40 and 30 minutes and cannot finish there; they are listed in `signoff/pending`. The block benches finish within a few minutes each.

| run | clocks | seconds a clock | wall time on 8 cores |
|---|---|---|---|
| wakeup, tt | 32 | about 30 (shared) | about 16 min |
| dc_transfer, one input | 139 | about 30 (shared) | capped at 30 min |
| tran_sndr, tt | 273 | about 30 (shared) | capped at 40 min |
| power, tt | 18 | about 60 (1 ns steps) | stops at 5.63 us after 18 min |
| test_mode, tt | 50 | over 24 | not finished in 20 min |
