# Corner crossings of the blocks

The three sign-off corners pair slow devices with slow passives at the cold, low-supply end and fast devices with fast passives at the hot, high-supply end. The specification's ranges also allow the other pairings, so the shortest bench of each block was run once, outside CI, at four crossings before the corners were taken as closed. Crossing 1 is the ss_cold corner itself. Crossing 2 is ff_hot with its supply at the low end of the range. Crossings 3 and 4 swap the passive corners, and their corners ss_bcs and ff_wcs come from `benches/crossings.toml`, which includes the sign-off configuration and adds the two corners. That file is not a sign-off configuration, and CI does not run it. Every figure below is from the schematic netlists (with estimated line loads where a bench has them), and no extracted layout was simulated. The whole-modulator benches and the 30-sample trim bench were not run.

| Crossing | Devices | Supply | Temperature | Resistors and capacitors | Command |
|---|---|---|---|---|---|
| 1 (ss_cold) | ss | 1.08 V | -20 C | wcs | `signoff sim signoff/palisade.toml BENCH --corner ss_cold` |
| 2 (ff_hot at 1.08 V) | ff | 1.08 V | 105 C | bcs | `signoff sim signoff/palisade.toml BENCH --corner ff_hot --at vdd=1.08` |
| 3 (ss_bcs) | ss | 1.08 V | -20 C | bcs | `signoff sim benches/crossings.toml BENCH --corner ss_bcs` |
| 4 (ff_wcs) | ff | 1.32 V | 105 C | wcs | `signoff sim benches/crossings.toml BENCH --corner ff_wcs` |

The HBT corner of ss_bcs and ff_wcs follows the devices. The design holds no HBT, so it changes nothing.

## Results

Each table gives the figures that the bench's rows judge, with the row's limit in the heading. BENCH in the command is the bench named above the table.

### Bias, bias_startup

| Crossing | t_start_us (at most 1.0) | Meets |
|---|---|---|
| 1 | 0.411 | yes |
| 2 | 0.273 | yes |
| 3 | 0.334 | yes |
| 4 | 0.337 | yes |

### Both OTAs, start-up, ota_start

The rows integrator_start1 and integrator_start2 judge cm_settle1_us and cm_settle2_us. The bench also prints the largest common-mode error held after release (hold_cm1_mv, hold_cm2_mv), which no row judges, and it is given here because it explains the miss.

| Crossing | cm_settle1_us (at most 1.3) | cm_settle2_us (at most 1.3) | hold_cm1_mv | hold_cm2_mv | Meets |
|---|---|---|---|---|---|
| 1 | 1.21 | 0.901 | 2.86 | 2.08 | yes |
| 2 | 3.09 | 3.09 | 13.7 | 7.55 | **no, both rows** |
| 3 | 1.06 | 0.745 | 3.66 | 1.73 | yes |
| 4 | 1.06 | 0.745 | 3.33 | 0.99 | yes |

### Both OTAs, loops, ota_loop

| Crossing | pm1_deg (at least 55) | pm2_deg (at least 55) | cm_pm1_deg (at least 45) | cm_pm2_deg (at least 45) | Meets |
|---|---|---|---|---|---|
| 1 | 102.4 | 74.2 | 52.1 | 57.6 | yes |
| 2 | 87.0 | 61.5 | 55.4 | 55.6 | yes |
| 3 | 96.6 | 68.7 | 48.2 | 51.4 | yes |
| 4 | 70.2 | 64.8 | 61.3 | 64.7 | yes |

### Integrators, integrator_settle

| Crossing | settle1_pct (at most 0.1) | settle2_pct (at most 0.1) | Meets |
|---|---|---|---|
| 1 | 0.0195 | 0.0461 | yes |
| 2 | 0.0090 | 0.0158 | yes |
| 3 | 0.0198 | 0.0223 | yes |
| 4 | 0.0114 | 0.0069 | yes |

### Phase generator, phase_gen

| Crossing | nonoverlap_ns (at least 5) | runt_pulses (at most 0) | release_min_us (at least 1.3) | Meets |
|---|---|---|---|---|
| 1 | 19.1 | 0 | 1.73 | yes |
| 2 | 8.78 | 0 | 1.72 | yes |
| 3 | 16.0 | 0 | 1.73 | yes |
| 4 | 7.76 | 0 | 1.72 | yes |

### Injection, injection_hold

| Crossing | held_error_pct (at most 25) | droop_mv (at most 0.5) | Meets |
|---|---|---|---|
| 1 | 10.1 | 0 | yes |
| 2 | 7.02 | 0.026 | yes |
| 3 | 9.00 | 0 | yes |
| 4 | 4.22 | 0.021 | yes |

### Comparator, trim_range

| Crossing | span_mv (at least 30) | Meets |
|---|---|---|
| 1 | no figure, ngspice stopped | **no** |
| 2 | 43.2 | yes |
| 3 | no figure, ngspice stopped | **no** |
| 4 | 65.2 | yes |

The comparator holds no kit resistor or capacitor, so crossing 3 gave the same run as crossing 1 to the last digit, and crossing 4 is, for this block, the ff_hot corner itself.

## Misses

Both integrators miss their start-up rows at crossing 2. With fast devices at 105 C and 1.08 V, both output common modes come up within about 0.8 us of enable and then stay 13 mV (first OTA) and 7.5 mV (second OTA) below their references for the rest of the bench, against a window of 4 mV. The figure 3.09 us is the bench's last sample, so it means that the common mode never entered the window. The ff_hot corner itself, at 1.32 V, settles in 0.745 us, and the same crossing with wcs passives (`--corner ff_wcs --at vdd=1.08`) misses in the same way with 13.7 and 9.4 mV, so the supply sets the error and the passives do not. The phase margins and the settling at this crossing stay within their rows.

The output common mode follows the supply at every device corner. The operating point in ota_loop moves by about 43 mV for each volt of supply at tt, ss_cold and ff_hot, and further runs of ota_start at the ends of the supply range gave these results.

| Corner | Supply | cm_settle1_us | cm_settle2_us | hold_cm1_mv | hold_cm2_mv | Meets |
|---|---|---|---|---|---|---|
| tt | 1.08 V | 3.09 | 3.09 | 6.78 | 4.27 | **no** |
| tt | 1.20 V | 1.06 | 0.901 | 1.34 | 0.36 | yes |
| tt | 1.32 V | 2.93 | 2.93 | 5.35 | 4.14 | **no** |
| ss_cold | 1.32 V | 3.09 | 3.09 | 8.48 | 6.19 | **no** |
| ff_hot | 1.32 V | 0.745 | 0.745 | 2.88 | 1.70 | yes |

The integrator start-up rows therefore hold only near each corner's own supply, and the same cause reaches beyond the four crossings.

The comparator's trim_range bench stops with "timestep too small" at the tail node (`xdut.tail`) at crossings 1 and 3, 323.9 ns into the eighth transient of code 0, with 0.35 mV across the input. This is the known stall of this bench, whose clock comes straight from a source, and signoff gives the row no value. The deck carries on past the stopped transient and prints a span of 20.3 mV. Signoff does not count that figure, but its upper shift (code 8 to code 15, 20.3 mV) came from transients that all ran to their end, so the span would miss its 30 mV limit at ss_cold even without the stop. The threshold steps at these crossings are 1.9 to 2.7 mV, against 4.7 to 7.6 mV at tt.
