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

RESULTS_TABLE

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

CPU_TABLE
