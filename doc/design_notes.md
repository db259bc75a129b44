# Design notes

Each entry is a failure met while designing palisade-sigma, with its cause and its fix. Figures are schematic figures from `signoff sim` runs of the bench named.

## Loop and injection

### A delayed capacitor that samples V2 alone cannot hold the error

Working the charge through by hand showed that a delayed capacitor which samples V2 against the common mode holds C (vcm - V2), whatever its tap-side plate does afterwards. Subtracting the Y/2 level at the dump would then need the previous cycle's code, which meant a second selection network and an 18-bit register (about 470 MOS more in the first cut of dac_select). A plate parked on t18 with that charge also floats up to 0.25 V from the common mode, so its off switches leak at full rate at ff_hot.

Each delayed capacitor now samples V2 on one plate and its own cycle's Y/2 tap on the other in phase 1, so it stores C (V2 - Y/2) = C e[n] directly; the tap plate opens first. From phase 2 on the tap plate is parked on t18, so the floating plate sits within e of the common mode, and one cycle later the floating plate is dumped into the virtual ground (plates crossed), which adds -e[n-1]. In reset the tap plate stays on t18, so the first dump after release carries no stale level. The selection network lost its register.

### SNDR of a short record: the tone fit broke the window

The first spectrum procedure fitted and removed the tone and the mean before a Hann window. On 256-point records of the ideal loop it read 50 to 60 dB instead of about 85 dB, because forcing bins 0 and tone to zero removes the leakage that the window's neighbouring bins rely on to cancel. The procedure now windows the raw record, counts the tone over its three main-lobe bins and leaves bins 0 and 1 out of the noise. The ideal loop then reads 84 to 85 dB at every record length from 1024 to 16384 points (tcltest case sndr-7).

### The loop released one clock before the first decision

In the first whole-modulator wake-up run, the integrators were released on the same edge that latched the comparator clock enable, so the first update used a stale DOUT (Y = -8/9) and kicked V1 to 0.63 and V2 to 1.33 of full scale; the loop never recovered. The loop is now released one edge after the comparator clock starts, and the first update starts from V1 = V2 = 0 with a fresh decision.

### The loop overloads at tt

With the release fixed, the tt wake-up run still lets V2 reach 0.94 of full scale against 0.49 in the behavioural run. Replaying the loop equations on the run shows the first integrator's updates within 1% but the flash reading V2 well short of its settled value: the second OTA's phase-2 loop bandwidth was 3.9 to 6.6 MHz (ota_loop), so V2 was still settling when the flash latched at the start of phase 1. Both OTAs now spend their power budget on bandwidth (smaller Miller capacitors, a 0.5 um input pair), and each integrator settles a full-scale step to well under 0.1% within its phase at every corner (integrator_settle).

### Hold phase of the second integrator unstable

With its input capacitors away in phase 1, the second integrator's feedback factor was about four times its phase-2 value, so a fast phase 2 made phase 1 unstable. A 12Cu capacitor switched onto the virtual ground outside phase 2 brings the two phases' loop bandwidths close together.

### Shared top plate dragged below VSS

Moving the feedforward bottom plate during the non-overlap (a switch gated by p1b) dragged the floating main bottom plate below VSS through the shared top plate, so its switches leaked at ff_hot and the gain was off by 20%. Both bottom plates now stay floating until phase 2.

### Delayed injection capacitor store and dump

The injection_hold bench first measured only the drift of a held plate, so a capacitor storing the wrong level would have passed. It now alternates the error's sign every cycle and prints the held voltage against the applied error and the charge drawn from the virtual ground in each phase 2. Its first version moved V2 2 ns before the falling clock edge, while the sampling switches were still closed, which read as a 1200% error; V2 now moves 20 ns after the edge, as the second OTA's output does. The held value is read 60 ns after the falling edge: read at 20 ns it came before the park at ss_cold, where the non-overlap is 19 ns, and the park's step of 4.8 mV read as droop in CI. The remaining held error (1 to 10%) is the tap plate's move onto the common mode shared with the floating plate's parasitic capacitance, which the charge delivered at the dump already contains.

### Spectrum short of the row at tt

The first spectrum run to reach its end read 67.37 dB at tt against 72 dB (tran_sndr, CI). A Hann-window look at the same 256 decisions puts the second harmonic at -57 dBc and the third at -64 dBc. The DC runs show the same curvature: at tt the error is -0.434, 0.087 and 0.174 %FS at -0.5, 0 and 0.5 of full scale. Even-order distortion in a differential loop points to an asymmetry between its two halves, and the DAC taps use different switch types above and below mid-scale, but the cause is not traced yet.

With the divider's span corrected ("Loop gain high at ss_cold") the DC runs read at most 0.17 %FS, two counts of the 128-clock mean, at every corner, but the tt spectrum run read 64.8 dB (`signoff sim`, 5 ns step). The figure rests on five noise bins (4 to 8) of one 256-clock record, so one run's figure scatters by about 1.5 dB; the shortfall itself is not traced. It was later traced to the DAC levels ("DAC levels settled unequally on their two lines") and to the simulator's charge tolerance ("Spectrum figure set by the simulator's charge tolerance").

### Spectrum figure set by the simulator's charge tolerance

The tt spectrum deck of the previous revision read 64.79 dB at CI's options (gear, reltol=1e-3, trtol=0.5) and more as the step control tightened, up to 68.21 dB at reltol=1e-4 with trtol=0.5. Two more runs of the same deck and revision (`signoff sim` tran_sndr at tt, with an `option` line ahead of the transient, each beside six to nine other simulations) added a charge tolerance of 1e-16 C in place of ngspice's default 1e-14 C:

| options | timepoints a clock | iterations a timepoint | CPU | sndr_db |
|---|---|---|---|---|
| reltol=1e-3, trtol=0.5, chgtol=1e-16 | 2000 | 2.94 | 8058 s | 68.21 |
| reltol=1e-4, trtol=5, chgtol=1e-16 | 2000 | 3.07 | 8474 s | 68.21 |

Both read exactly the 68.21 dB of the reltol=1e-4, trtol=0.5 run, although their reltol and trtol differ tenfold, and both take the same 545,800 timepoints, so the step is set by the charge floor alone. ngspice bounds each step's local truncation error by the larger of reltol times a capacitor's charge and chgtol, and at the default chgtol the floor is far above the charge of every integrator capacitor (reltol times about 0.5 pC is 5e-16 C), so the capacitors' charge was integrated with a loose step. The figure of that revision is therefore 68.21 dB converged, and the 3.4 dB gap was the simulator's. The converged options cost 2.1 times the CPU of CI's, about 8,000 s for the 273 clocks, which does not fit CI's 120 minutes while the spectrum run sets CI's wall time, so CI keeps its options and its spectrum figure is not a converged one. A run of this revision at chgtol=1e-15, to find a cheaper floor, was stopped unfinished to give CI the cores, so neither this revision's converged figure nor the cost of a looser floor is known.

### Loop gain high at ss_cold: the divider's top switch

At ss_cold the DC error was -2.26, 0 and +2.00 %FS at -0.5, 0 and 0.5 of full scale (dc_transfer, CI of the previous revision), a loop gain of about 1.045. An operating point of the divider with the tap selection and its DAC load, run outside sign-off at the three corners, found the cause: the string's power-down switch, a 100 um PMOS at its top, had only VREF (0.8 V) for its gate drive. It dropped 35 mV at ss_cold (1.65 kohm at 21 uA), 7.3 mV at tt and 5.0 mV at ff_hot, so the DAC span, t36 - t0, was 4.4%, 0.92% and 0.63% short of VREF, against which the input is scaled. Half of each shortfall is the error at half of full scale: 2.2, 0.46 and 0.31 %FS, which is what CI read. The switch is now a 20 um NMOS at the foot of the string with the whole supply on its gate (about 30 ohm at every corner, 0.7 mV at ss_cold), and the top level is VREF itself; the same operating point puts t0 at 0.9, 0.7 and 1.5 mV and the span within 0.14%, 0.12% and 0.24% of VREF, most of it the bench's 10 ohm reference source. In power-down every tap now rises to VREF. A longer switch leaks more here (40 um by 0.3 um: 2.4 uA at ff_hot against 0.14 uA for 20 um by 0.13 um), so it is short.

### Wake-up not judged settled at ss_cold and ff_hot

With every run reaching its end, the wake-up replay found the loop awake 3.80 us after EN at tt, and at ss_cold and ff_hot no clock within the 28 recorded after which both integrators follow the loop equations (wakeup, CI of the previous revision). The first integrator follows its equation within 0.001 of full scale at every corner; the misses are all in the second integrator's update. A least-squares fit of that update's miss over clocks 6 to 26 against the terms of its equation (run outside sign-off on the wakeup runs' own records) shows where:

- ss_cold, previous revision: the miss grew with e[n] (+0.25 e[n]), which the 4.4% short DAC span explains ("Loop gain high at ss_cold: the divider's top switch"). With the divider switch at the string's foot (`signoff sim`, this revision) the miss's spread fell from 0.0116 to 0.0038 of full scale, and what is left fits -0.086 e[n-1], the delayed capacitors' held error that injection_hold reads at ss_cold (about 10%). With the 5 ns step the run with the input 2 mV off a DAC level settled at clock 13 (4.43 us against 3 us) and the plain run still missed at clock 24; in CI, with the 2 ns step, both miss late (clocks 25 and 26), so what is left sits at the replay's tolerance and moves with the step.
- ff_hot, both revisions: the miss fits -0.16 to -0.19 e[n], as if the direct injection delivered a sixth less than its 4Cu, while injection_hold reads the delayed capacitors within 1.5% there. V2 also moves by up to 0.014 of full scale during phase 1 of these clocks, when the second integrator should hold, and the move grows with e[n] (about 0.1 e[n]). Only the 12Cu hold capacitor joins the virtual ground in phase 1, so the source of that charge is not found yet.
- tt, previous revision: no term stands out (the miss's spread is 0.0019 of full scale against the 0.002 floor of the replay), so the tt miss is near the replay's tolerance.

A copy of the ff_hot wake-up deck that also saved the virtual ground and the hold node (run outside sign-off) shows where the phase-1 move comes from: the 12Cu hold capacitor rejoins the virtual ground holding -0.1 to -3.8 mV, growing with V2, while the virtual ground itself sits at -0.5 to -1.2 mV at the end of either phase, and three times the difference (12Cu over the 4Cu feedback) is the move of V2. The hold switch opens on the late phase-2 edge, about 3 ns after the early edge has put the top plates and the delayed capacitor being dumped onto the virtual ground, so it captures the virtual ground in the middle of that transient. Driving the hold switches from the early phase instead (p2eb for p2b, tried on a copy, not landed) cut the spread of the second integrator's miss at ff_hot from 0.0068 to 0.0045 of full scale, but left the -0.17 e[n] term and the miss at clock 26, so the direct path has a second cause.

The hold switch now takes the early phase, and the two paths have a bench of their own ("Injection paths measured apart", below).

### Flash tails started as the virtual ground opened

The comparator clock came from the gated clock through one NOR gate, in parallel with the p2e driver, so the 18 comparator tails started to conduct 70 ps (tt) and 39 ps (ff_hot) after the second integrator's virtual-ground switches had opened. Any of the 0.2 pC a side that the tails pull from V2 and that the integrator catches before its virtual ground is isolated is an injection error. The NOR now takes c2b, the output of the late-phase ramp, in place of the gated clock, so the flash fires together with the late phase-2 edge. This reuses the existing slow ramp, adds no device and no stage in series, and the comparator clock's falling edge moves by the same few nanoseconds inside the non-overlap.

The phase_gen bench now carries the flash's clock inverter and, merged by symmetry, its 18 tails, tail capacitors, rhigh release lines and reset gates on each run's comparator clock. Its figure flash_lag_ns is the time from p2e falling through half the supply to clkb falling through 80% of it, where a tail is still below its threshold:

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| flash_lag_ns | 4.58 | 2.40 | 1.43 |
| nonoverlap_ns | 19.48 | 9.92 | 6.61 |
| release_min_us | 1.728 | 1.723 | 1.567 |
| runt_pulses | 0 | 0 | 0 |

(phase_gen, `signoff sim`, schematic, about 40 s a corner). phase_uw now includes the flash clock line, which draws its charge through the same header: 29.7 uW at ff_hot against 28.0 uW without it.

### Injection paths measured apart

The injection_balance bench runs the second integrator with its OTA, the injection network, the divider and the clocked flash on V2, with the real phase generator and bias. An ideal source stands in for the tap selection's Y/2 level through 3.3 kohm. It holds e = V2 - Y/2 at +20, 0 or -20 mV for whole cycles, in three blocks with V2 near 0, +0.15 V and -0.15 V, and V1 - Y steps V2 between the blocks. The post reads V2, Y/2 and V1 at each falling clock edge and fits each clock's update to an offset, a leak of V2 and the two paths, update = offset + leak V2[n] + direct e[n] - delayed e[n-1]. The steps of V1 are left out of the fit. Ideal paths read 1 and 1, so the coefficients are charge delivered per phase against the capacitor's own charge, and the model can take inj_direct and inj_delayed from the same run.

| figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| inj_direct | 0.9868 | 0.9847 | 0.9820 |
| inj_delayed | 1.0034 | 1.0004 | 0.9570 |
| inj_imbalance_pct | 1.656 | 1.565 | 2.611 |
| inj_leak (of V2, a clock) | -0.0170 | -0.0157 | -0.0380 |
| fit residual, mV | 1.57 | 1.02 | 1.37 |

(injection_balance, `signoff sim`, schematic, CI's options, 25 clocks: about 240 s and 18,000 to 20,000 timepoints a run at every corner.) A first run at tt with reltol=1e-4, V2 blocks at +/-0.25 V, the hold switch still on the late edge and a fit without the leak term read -3.2% with a residual of 1.3 mV. The same record fitted with the leak reads 1.0042 and 1.0211 (-1.65%), so the leak term matters and the tolerance moved the imbalance by less than 0.1 point.

Every corner meets the 5% row. At tt and ss_cold the direct path is 1.6% weaker than the delayed one, at ff_hot 2.6% stronger. The fit's residual of 1 to 1.4 mV is larger than its 0.2 mV floor, and the leak is large. The second integrator loses 1.6% (tt) to 3.8% (ff_hot) of V2 every clock, more than the OTA's DC gain (56.1 and 52.5 dB, ota_loop) accounts for, which by the capacitor ratios is about 1% a clock. The ff_hot wake-up records fit the same leak (-0.036 V2), so it is the loop's own.

### The flash kick shrinks V2 at the decision

In the injection_balance records (the first tt run and the ff_hot run) and the ff_hot wake-up record, V2 dips within 4 ns of the rising edge by 16% of its own value at tt and 20% at ff_hot, in proportion to V2, and recovers within about 20 ns. The dip falls where the comparators decide, so the flash reads about 0.8 V2. A quantizer gain that low does not break the loop equations, which use the decisions taken, but it makes e = V2 - Y/2 reach 0.14 of full scale at ff_hot against the half step of 0.056, and every injection and leak error grows with e. A dip in proportion to V2 fits the kick of the input pairs, whose gate charge at the tail's edge depends on the side of its threshold each comparator's V2 lies on. A copy of the ff_hot balance deck with the flash's clock held low (run outside sign-off, 180 s) confirms the flash as the cause. Without its clock V2 moves by less than 0.3% of itself within 6 ns of the edge, the fit reads 0.9814 and 0.9979 (-1.65%, as at tt and ss_cold), the leak falls from -0.038 to -0.0157 and the residual from 1.37 to 0.75 mV. With the clock, V2 also ends phase 1 1 to 2% of itself short of its value before the kick, and that loss is the extra leak. So at ff_hot the kick costs 4% of the delayed path in the fit and 2.2% of V2 a clock. The same tt balance deck with the comparator clock put back on the gated clock (run outside sign-off, 217 s) dips by 18% as well, 1 ns after the edge, so the dip is not new. There, however, V2 then rises by about 7% of itself during phase 1 (0.1447 to 0.1552 V), because the kick reaches the virtual ground while the input capacitors are still on it, against 0.5% with the flash clock after the late ramp. Over the whole clock the old timing read 0.9881 and 0.9967 (-0.86%) with a leak of -0.0193, against 0.9847 and 1.0004 (-1.57%) and -0.0157 now, so the phase-1 move is mostly taken back in phase 2. The kick belongs to the comparator and the flash, which are not changed here. A kick that stays common-mode, or a threshold that does not follow the source impedance of V2, would remove both the quantizer's gain loss and this leak.

### Wake-up at ff_hot, attempt 1: flash clock after the late ramp, hold switch on the early edge

The 12Cu hold capacitor's switches now take p2eb in place of p2b, so the capacitor leaves the virtual ground before the input capacitors arrive and keeps the settled phase-1 value. With this and the comparator clock above, both ff_hot wake-up runs still find no settled clock: the run with the input 2 mV off a DAC level and the plain run both last miss at clock 24 of 28 (against 25 and 26 in the previous revision's CI), in the second integrator's update only, while the first integrator follows within 0.0008 of full scale (wakeup, `signoff sim`, schematic, 378 s and 22,500 timepoints a run). A fit of the plain run's miss over clocks 6 to 26 reads -0.085 e[n], -0.016 e[n-1] and -0.036 V2 with a spread of 0.0016, against -0.16 to -0.19 e[n] before. The balance bench puts the two paths within 2.6% of each other at ff_hot, so the -0.085 e[n] term is not a weak direct path. With the flash reading about 0.8 V2, e follows V2 in this record, so the fit cannot hold e[n] and the leak of V2 fully apart. The remaining misses come from the flash kick ("The flash kick shrinks V2 at the decision"), which lies outside the blocks changed here, so no second attempt was made on the wake-up rows. The three enable-phase runs at ff_hot were stopped. At tt the run with the input 2 mV off a DAC level now wakes at clock 10, 3.49 us against 3 us (2.24 us at clock 6 in the previous revision's CI); its last miss, at clock 9, is -0.0027 against a tolerance of 0.00266. At ss_cold the same run finds no settled clock (last miss at clock 25 of 28, as before). In both, e = V2 - Y/2 sits at 0.08 to 0.21 of full scale, well past the half step, as the flash's reading of V2 predicts (wakeup, `signoff sim`, schematic, 402 s and 445 s). The plain run at ss_cold still last misses at clock 26 of 28 (419 s). The plain run at tt and the enable-phase runs were stopped unfinished. None of these changes adds or removes a device, so the modulator keeps its 911 MOS; `make cpu` was not rerun, so the cost of the flash now firing a few nanoseconds after p2e, beside the late phase-2 edge, is not measured.


### DAC levels settled unequally on their two lines

The first integrator's update, replayed on the tt spectrum record, left a per-level DAC error odd in the level, about 0.45 mV at levels +/-3 and +/-4. Both DAC lines carry the same current at the end of phase 2, from the common motion of the taps and of the integrators' virtual grounds, and each line lags its tap by that current times the resistance of its own selection path. The two paths of level q reach t(18 + 2q) and t(18 - 2q), so a level is exact only if both paths have the same resistance at every corner. Operating points of every series pair with 100 nA through it (run outside sign-off at the three corners) gave the paths on t10 and t12 about 6.3 to 9.4 kohm against 1.2 to 4.4 kohm on t24 and t26, a difference of up to 5045 ohm at tt, 5034 ohm at ss_cold and 5590 ohm at ff_hot between the two paths of one level.

The dac_settle bench measures every level at the end of phase 2. The whole modulator runs with RSTL and TEST high, so both integrators are held in reset and take their DAC charge through their own switches into an OTA in unity feedback, while the tester drive steps the flash up through the 19 codes. Each level's line difference is read 0.5 ns before the rising clock edge against 4q VREF/36, and the largest error left after the best gain and offset over the levels is the figure (row dac_settle, 1e-4 of full scale, 80 uV differential).

| run | bench version | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| old sizing | input at zero, each level once up and once down | 1.23 mV (1.54e-3), levels +/-3 and +/-4 | 1.35 mV (1.69e-3), level -5 | not run |
| old sizing | input on the level, each level twice | 0.994 mV (1.24e-3), level -4 | not run | not run |
| equal paths | input at zero, each level once | 0.129 mV (1.6e-4) without level +8, which the flash missed | 0.264 mV (3.3e-4), level +5 | 0.266 mV (3.3e-4), level +8 |
| equal paths | input on the level, each level twice | 0.122 mV (1.52e-4), level +9 | 0.188 mV (2.35e-4), level +3 | 0.260 mV (3.25e-4), level +8 |

All are schematic figures from `signoff sim` runs of dac_settle. With the input at zero the first integrator's plates carry the whole level onto the lines every clock, which the loop never does, and at ss_cold the residual no longer follows the paths' difference (11 ohm at level +5, which reads 0.26 mV), so part of it there is the differential charge still settling. The bench now drives the input to each level, as the loop does on average, so the first integrator's plates start from the level and the second's from V1 = 0. Entering each level from the level above instead of below changed no error by more than 12 uV (tt, old sizing).

The paths are now sized to equal resistance at the three corners. A narrow lv PMOS has a much lower threshold than a wide one (a 25 um by 0.2 um pair on t28 read 8.1 kohm at tt and 31 kohm at ss_cold, against 1.6 and 2.4 kohm as twelve 2 um fingers), and a narrow NMOS is weaker than a wide one, so the wide PMOS are split into 2 um fingers and the wide NMOS are single fingers. The NMOS on t24 and t26 lose most of their drive at ss_cold (0.5 V of gate drive), so their low-tap partners are short (0.13 um), whose resistance rises by a similar ratio. The largest difference between the two paths of a level is now 162 ohm at tt, 145 ohm at ss_cold and 278 ohm at ff_hot (level +/-5, t28 against t8). The cost is width, not devices: the 72 DAC switches grew from 203 um to 704.5 um in all and from 64.4 to 167.6 square microns of gate, and each line carries an estimated 0.2 pF more junction (not extracted) against its 1.12 pF load. Active power reads 224.82 uW at tt (power), power-down current 1.442 uA and pin leakage 3.75 nA at ff_hot (powerdown), against 224.9 uW, 1.43 uA and 3.75 nA before.

The row is not met, and the first attempt, equal paths, is the only one made so far. A run of the bench costs 568 s at tt and 610 s at ss_cold for 45 clocks (766 and 832 timepoints a clock, 3.2 and 3.3 iterations a timepoint). At ff_hot the raw errors grow to 2.2 mV at the end levels with a gain 0.25% low, and the residual of 0.26 mV at levels +/-8, where the paths differ by 42 ohm, points at the leakage of the wider off paths into the lines, not yet measured apart.

The common current is larger in this bench than in the loop. In reset the virtual ground is the OTA's output, and its common mode still rises at 190 to 380 uV/ns at the end of phase 2, while every tap falls at 25 to 140 uV/ns (tt); the spectrum record gave about 97 nA into each line, against about 200 nA here. A level error left after equal paths therefore comes from that motion acting on what differs between the two paths beyond their resistance, and from charge still settling; the motion itself belongs to the integrators and the comparators' tails, whose currents into the taps t10 to t27 were not separated here.

Both clocks of each level read the same error within 35 uV at every corner wherever the flash gave the code twice, so what is left is a static error of the level, not settling from the level before. Part of it sits on the taps themselves. In the two tt runs that saved the taps (input at zero), t24 - t12 and t26 - t10 at the end of phase 2 moved with the level by -40 to +50 uV (old sizing) and -100 to +115 uV (equal paths), mostly as a gain but with some tens of microvolts of curvature, so the string's own level-dependent load shows in the levels whatever the paths do. A lower-impedance string or the comparators' tail current into the taps, measured per level, are the next candidates.

In test mode a comparator that decided low in the previous clock needed up to 1.9 d of drive to decide high (tt), and one drive per level, 0.6 or 0.9 d above the middle of each code, missed level -5 or +8 at tt. The bench holds each level for two clocks, 1.2 d and then 0.6 d above the middle of its code, and its post fails if any level never reaches the DAC.

A second attempt halved the string's resistance (rhigh segments 4 um wide, 61 uA from VREF, 249.5 uW at tt in power, against 224.8 uW). dac_settle could not read it: in test mode the flash skipped level +8 at tt and ff_hot and level -4 at ss_cold, so the post failed at every corner (`signoff sim`, schematic). The skipped codes are the test-mode hysteresis above, which follows the comparators' kick ("Flash thresholds depend on the path to their inputs"), so the string change was not landed, and the bench's stepping needs a comparator whose threshold does not follow its source before this attempt can be judged.

The loop core of the real-number model (`rtl/palisade_model.sv`) was run with these per-level errors, taken raw from the dac_settle runs at tt (gain and offset left in), for 16384 clocks at -4 dBFS with the tone in bin 67, and read with the spectrum procedure of tran_sndr. It has no thermal noise, so these are estimates of the DAC's share alone: 86.21 dB with ideal levels, 63.15 dB with the old sizing's levels and 84.07 dB with equal paths, and 85.93 dB with equal paths and the injection paths and leak of the injection_balance run at tt (0.9847, 1.0004, 0.0157 of V2 a clock). The old sizing's estimate lies below the previous revision's converged 68.21 dB ("Spectrum figure set by the simulator's charge tolerance"), since this bench's common current is about twice the loop's and overstates the levels' errors. With equal paths the levels no longer limit the loop in this estimate.

The spectrum bench now records V1, and its post replays the first integrator's update against the run's own DOUT and input, fits one term a level with an input gain term, and prints the largest per-level term left after the best gain and offset as a DAC error in mV (dac_residual_mv). In CI's run of this revision tran_sndr read 76.68 dB at tt with equal paths, against 64.79 dB before at the same simulator options, with a per-level residual of 0.131 mV at most (level -6) and an input gain error of -0.38%. CI's dac_settle runs read 2.25e-4 at ss_cold (0.180 mV, level +3) and 3.27e-4 at ff_hot (0.262 mV); its run at tt skipped level +8 in test mode and gave no figure, so the bench's stepping is not robust yet.

## Comparator and flash

### Thresholds of the end comparators moved by a step

With V2 at 0.4 V common mode and the tap pairs at 18.5 d (0.411 V), the two input pairs of comparators 0 and 17 sit at very different gate voltages, so one pair dominates and the threshold moves by up to d. NMOS input pairs made this worse, because at 0.21 V gate voltage an lv NMOS is in weak inversion (gm ratio between the pairs of 34 at tt and 680 at ss_cold). The comparator now has PMOS input pairs, and the second integrator's output common mode is 18.5 d, taken from a mid tap between t18 and t19 made of two pairs of unit segments. A single slice then meets its threshold within 1.4 mV at comparators 0, 9 and 17 at every corner on ideal taps.

### Kickback moved the flash thresholds

In a flash deck with V2 fed through 2 kohm, the end comparators still missed by a step, and tap decoupling capacitors made it worse: the input pairs kick the shared V2 lines far more than the lightly loaded taps, and the two pairs cancel the kick only as far as their gm agree. The input devices were halved (2 um / 0.4 um) and the test switches in series with V2 doubled. The flash in the modulator sees V2 from the second OTA's output.

### Set-reset latch hysteresis of 10 mV

A NAND set-reset latch driven straight from the StrongARM outputs loaded each output differently depending on the stored state, so a slow ramp flipped 10 mV apart in the two directions. The outputs now drive one NOR input each.

### Test switches wired gate for source

The first flash netlist gave the test switches their gate and source swapped, so V2 never reached the comparators. Fixed in the netlist.

### Trim step spread over the corners

A capacitive trim on the StrongARM's internal nodes shifts the threshold by a fraction of the input pair's overdrive, which grows from ss_cold to ff_hot, so the step varied from 2.45 to 8.01 mV against the 4.3 to 5.7 mV window (trim_range, first cut). A kicked-gate trim tried on the way reached 4.4 mV a step at ss_cold but stalled ngspice at ff_hot. The second cut kept a capacitive trim, whose step was 4.9 to 5.8 mV at tt and 7.1 to 9.9 mV at ff_hot. The third cut (below, "Trim step follows the input pair") gives comparator 9 steps of 4.1 to 4.8 mV at ss_cold, 5.3 to 6.4 mV at tt and 6.1 to 7.0 mV at ff_hot (trim_range), still outside the window, and the upper codes compress, so th15 - th8 is 27.1 mV at ss_cold against the 30 mV row.

## Amplifiers and bias

### OTA outputs latched at the supply

With the integrators in reset (feedback capacitor shorted), both OTAs of the first cut went to VDD within 0.5 us of enable and stayed there: the CMFB acted through the first stage, and once the PMOS input pair was cut off nothing pulled the outputs down. The OTA now defines its first-stage common mode with a resistor midpoint, applies the CMFB to the output current sources, and has small pull-downs driven from the CMFB sense node. The common-mode loop of the first cut also had -30 degrees of margin in the hold phase; the refresh capacitors are now both at vcm in phase 1.

### Power-down leakage through the bias sinks

At ff_hot long-channel NMOS leak about 15 nA/um (4 nA/um at L = 0.13 um), while long-channel PMOS leak 0.2 to 0.7 nA/um. Most of the first cut's 0.64 uA per integrator was the bias output sinks leaking into the OTAs' pull-ups, and the bias core leaking through vbp. A PMOS header with every core node held at VSS, and a switched foot under the sinks, brought bias and both integrators to 0.086 uA (ota_start at ff_hot).

### CMFB refresh overlap

Gating the refresh capacitors' vcm switches on p2b made them overlap the p2 switches and pulled the sense node toward vcm. Keepers now define those plates in power-down, and the refresh timing is back to non-overlapping p1 and p2.

### Bias current five times too high, then a stalled start

The first constant-gm core ran in strong inversion at W/L = 1; it now runs near weak inversion with a 31 kohm rppd. In the whole modulator the bias then stopped ngspice with "timestep too small" at its gate line. The causes found were a start-up pull-up of 0.15 um / 20 um, the rppd body tied to VSS while the branch foot floats in power-down, a slow enable edge from a minimum inverter driving 140 um of switch gates, and the rppd delay lines of the phase generator (below). The pull-up is now 0.5 um / 10 um, the rppd body is the branch foot, and the enable buffers are inv_4.

### Second OTA's output common mode off by up to 9 mV

The second integrator's output common mode sat 7 to 9 mV above its reference at ff_hot and 3 to 5 mV at tt after start (ota_start), so it never came within 1% and integrator_start2 read 3.09 us. Device currents read from a copy of the ota_start deck showed the cause. The common-mode loop has a DC gain of only 18.6 dB (ota_loop, tt), and it must absorb whatever differs between the PMOS sources and the NMOS output devices. The largest corner-dependent term was the error mirror (1 um / 2 um), whose output drain follows the supply while its diode sits at 0.35 V, so its ratio ran from 1.069 at ss_cold to 1.119 at ff_hot. The refresh switch on the sense node also left 1.7 mV of charge a cycle at ff_hot.

The mirror is now 1 um / 6 um (ratio 1.023 to 1.039), the output sources are 10.5 um to centre the error pair, a dummy switch on p2b takes the refresh switch's charge back, and the refresh capacitors are 300 fF, so a sense error falls to a quarter each cycle. The held error is now within 2.1 mV at every corner, and the common mode settles in 0.90 us at tt and ss_cold and 0.74 us at ff_hot (ota_start).

### A subtracting error amplifier lost the common-mode margin

Feeding the error pair's other half through a second mirror that subtracts half its current from the diode tripled the common-mode DC gain (27.7 dB at tt). The loop gain of this OTA has a shelf near -5 dB between 10 and 20 MHz, so the crossover jumped to 45 to 52 MHz in phase 2 and cm_pm_integrator2 fell to 39.8 degrees at ff_hot. Its 0.25 um and 0.5 um mirror devices also spread the offset to -8 mV at ff_hot and +6 mV at ss_cold. It was not kept.

### A longer error mirror moved the common-mode pole

A 1 um / 8 um error mirror brought the three corners within 1.3 mV of each other, but its gate capacitance took cm_pm_integrator2 to 45.8 degrees at ff_hot. Narrow 0.5 um variants behaved erratically, and 0.5 um / 8 um sat 40 mV low at ff_hot. The mirror is 1 um / 6 um, at 56.7 degrees.

### Output common mode follows the supply at the crossings

At the crossings the second OTA's held common-mode error reaches -8 mV at ff and 1.08 V and +6 mV at ss and 1.32 V (ota_start with vdd set), and the first OTA's -14 and +7 mV, so both miss 1% there. The PMOS output sources (0.5 um) see the supply across them while their diode sees only its gate voltage. Sources and diode at 1 um took cm_pm_integrator2 to 32 to 39 degrees and were not kept. Not fixed.

### Input pins loaded in power-down

In power-down the bottom plates of the first integrator's input capacitors and of the second integrator's feedforward capacitors were held at the common mode, which collapses to VSS, so each off input switch held the pin's 0.4 V and leaked 100 nA out of INP and INN at ff_hot. The flash's test switch did the same to ATP and ATN (21.8 nA). In single-device decks at ff_hot an lv NMOS with Vgs = 0 and 0.4 V across it leaks 1.7 nA/um at L = 0.13 um and 10.4 nA/um at 0.3 um, while its on-resistance at ss_cold near 0.5 V rises as fast as the leakage falls. The product stays at 80 to 100 nA kohm um for every length, so a switch of the present strength across 0.4 V leaks about 40 nA whatever its length. Letting the plate float between the input and DAC switches still left 18 nA, and holding it at the reference would have drawn 77 nA a plate from the reference through the DAC switch.

The first integrator's bottom plates are now held at the pins in power-down, and the DAC switch, which then holds the 0.4 V, has a 0.13 um NMOS. The second integrator's feedforward plates are held at the reference, which reverse-biases their input switches, and its zero switch is 1 um wide. The flash test NMOS keeps its 2 um width at 0.13 um, which keeps its tt resistance over the test levels. INP and INN now leak 7.8 nA and ATP and ATN 3.8 nA at ff_hot, and the power-down current is 0.624 uA (powerdown). The cost is the DAC switch's strength near mid-rail. In a copy of integrator_settle with the DAC stepping to 0.5 V or 0.55 V through 6 kohm at ss_cold, the first integrator's settling error grew from 0.003 to 0.010% to 0.025 to 0.040%, still within 0.1%. Doubling the DAC switch's PMOS only brought this to 0.023 to 0.028%, so it stays at 8 um.

### The power-down bench subtracted the reference current

The power-down bench takes the reference currents from 0 V probes placed in series from the source toward the circuit, so a current drawn reads positive there, against the supplies' negative, and the sum subtracted it. The figure was 4.8 nA low before this change. The sum now adds the reference probes with their own sign. The power bench summed its reference power the same way and now adds it too.

## Logic, levels and simulation

### RC delay lines stalled the whole-modulator transient

The phase generator first made its 2 ns and 5 ns delays with rppd resistors into MIM capacitors. ngspice then stopped with "timestep too small" a few nanoseconds after clock edges, always reporting the bias gate line, which hid the cause. Replacing the delays with kit delay cells loaded by MIM capacitors removed the failure; starting the transient with `uic` caused the same failure and is no longer used.

### Starved delay ramps stalled the whole-modulator transient

The hand-written phase generator first made its early lead and its non-overlap with starved inverters (0.2 um / 2 um NMOS) ramping a MIM capacitor over 10 to 20 ns. With the integrators on the phase lines, ngspice stopped with "timestep too small" in the non-overlap after the first gated edges, reporting the bias (vddc or vbn), at every maximum step from 2 to 5 ns, and a 1 ns step only moved the stop to later clocks. Swapping the analog blocks for the first cut's kept the stop; swapping the phase generator for the first cut's removed it; and making the two ramps fast removed it with 3.7 iterations a timepoint instead of 15. The delays are now weak but not starved inverters (0.3 um / 0.5 um) into MIM loads, one stage for the early lead and two for the non-overlap, with four times stronger line drivers. The same symptom, reported at the bias, came from rppd delay lines in the first cut (below).

### A NaN in one Newton iterate stopped every converting run

Even with short delay stages the whole modulator stopped while converting (5.79 us into the tt timing run), always naming the bias header node vddc. With `set ngdebug` ngspice reports that this node is NaN: vddc is simply the first node it checks, and the whole solution is NaN. The stop was exactly repeatable and did not move with `itl4=40`, KLU, `gmin=1e-11`, `rshunt=1e12`, a capacitor on vddc, or with ideal resistors or capacitors in place of the kit's rhigh and cap_cmim. So one Newton iterate carries the kit's MOS model into a bias where it returns NaN, and every smaller step then starts from that iterate. The kit's OSDI MOS model has no iteration limiting, so the iterate can overshoot on a sharp edge. Looser tolerances (`abstol=1e-11 vntol=1e-5`) brought the stop forward to 1.1 us. The stops came at fast events: a small inverter switching the large phase-line drivers in the non-overlap, and the flash firing on the rising edge.

A tighter truncation tolerance keeps the steps short on every edge, so the iterates stay close. `trtol=3` moved the stops to 6.7 and 8.1 us. `trtol=1` ran 29 clocks to the end in every variant tried, with 3.4 iterations a timepoint instead of 8.9, because far fewer timepoints are rejected. `trtol=1` is now a simulator option of every bench in signoff/palisade.toml. Its cost is more timepoints at every edge, so each stage in series after an edge now costs more. The phase generator's early lead and non-overlap are therefore single slow ramps (0.3 um / 0.45 um inverters into 12 um and 31 um MIM squares), which cut the timepoints by 13% and the phase generator to 109 MOS, with non-overlap 6.5, 9.7 and 19.1 ns and early lead 1.3 to 5.0 ns at ff_hot, tt and ss_cold (phase_gen). The starved and RC delay stops above were probably the same failure.

### Converting runs stopped on the 98th clock edge

With `trtol=1` the tt spectrum run stopped with "timestep too small" at 30.625 us, exactly on the 98th rising clock edge, and CI's DC runs of three other inputs and corners stopped at the same instant or at 33.75 and 39.0625 us, the 108th and 125th edges. A run that enabled the modulator at 28 us instead of 0.2 us stopped at 30.625 us as well, so the time, and not the state of the loop, decided it. ngspice's pulse source finds its place in the period as time minus period times floor(time / period). At these three edges time / period evaluates to just below the whole number (97.99999999999999 for the 98th), so the source takes the edge for the end of the previous period, requests a breakpoint one rounding step ahead instead of at the end of its rising ramp, and the first step after the edge is no longer bounded by the ramp. A few lines of Python that repeat the source's arithmetic give exactly the 98th, 108th and 125th edges as the first three in the record. The 100-clock runs did not reach the next ones (196, 198, 199).

The whole-modulator decks now make the clock with a repeating PWL source whose period starts in the middle of the high phase (`td` of a quarter period), so the rounding can only fall where nothing switches. With this clock and the late enable, the run converted past 30.625 us to its end. The pulse source with its period starting at the falling edge also ran past it, but would move the hazard to the falling edges.

### One failed Newton solve ends a run

With the clock repaired, the whole-modulator runs still stopped at ss_cold during the start (1.28 us into the DC run at 0 input, 0.97 us with the PWL clock), always about 29 ns after a rising edge, where the non-overlap ramp flips the phase-1 line drivers. At tt the modulator with the redesigned comparator stopped 3 ns after the 13th rising edge of the spectrum run. ngspice's OSDI devices start each Newton solve from the last iterate, not from a prediction, and after a solve fails (this ngspice allows at least 100 iterations) the retry at an eighth of the step starts from the failed iterate. That iterate lies far outside the circuit's range (the divider's resistor model warns about the voltage across it), so every retry fails down to the minimum step. One solve that does not converge the first time therefore ends the run, and the steps at every sharp event must be short enough for Newton to converge at once.

At ss_cold a maximum step of 2 ns stopped at 0.65 us, `trtol=0.7` at 2.53 us and `chgtol=1e-15` passed the first stop only. `trtol=0.5` ran the ss_cold start and the tt spectrum run's first 48 clocks without a stop, and it is now the simulator option of every bench. It costs 718 timepoints a converting clock against 569 and 11.7 s against 9.3 s (timing deck, tt, KLU, outside signoff). `rshunt`, a larger iteration limit and ideal resistors in place of the kit's did not remove the stops.

With the divider's switch moved to the foot of the string, the ss_cold DC run at +0.5 of full scale stopped at 10.946 us, 8.75 ns after a rising edge, while the flash decides (`signoff sim`; the run at -0.5 and the tt run reached their ends). The same deck cut at 12 us ran past the stop with `trtol=0.4`, with `reltol=5e-4`, and with a 2 ns maximum step, at 845, 993 and 837 timepoints a clock against about 800 for CI's ss_cold DC runs at 5 ns. The whole-modulator benches now hold the step to 2 ns, which bounds how far a step can run into an event that its history does not foresee. This lowers the odds of a stop; it does not rule one out, since the cause, a Newton iterate that the kit's MOS model turns to NaN, is still there.

### Phase generator bench counted one edge twice

With `trtol=1` the phase_gen bench reported runts on p2e at ff_hot that the waveform did not have. The pulse count of the phase 2 lines starts 1 ps after their first fall, and a measurement that starts that close to a crossing finds the same crossing again, so every rise was paired with the previous fall. The count now starts 2 ns after the first fall.

### Integrator common mode follows the supply

Both OTAs' output common mode rises by about 43 mV a volt of supply at every device corner (ota_loop operating point), so the start rows miss at the supply ends: 13.7 and 7.6 mV held after start with ff devices at 105 C and 1.08 V, and misses at tt at 1.08 and 1.32 V and at ss_cold at 1.32 V (ota_start, doc/crossings.md). The PMOS output sources see the supply across them while their diode does not, and the diode-loaded common-mode loop has too little DC gain to take the difference out. Not fixed.

### Trim span short at ss_cold

At ss_cold the trim steps of the schematic slice are 1.9 to 2.7 mV, so the upper shift from code 8 to code 15 is 20.3 mV against the 30 mV span, from transients that ran to their end (trim_range, doc/crossings.md). The shift follows I/gm of the input pair, which is smallest at ss, -20 C and 1.08 V. Not fixed.

### Wake-up replay read the awake loop's offset as a miss

On the first converting wake-up run (wakeup, tt) the first integrator's update sat 0.002 to 0.004 of full scale above its equation and the second's 0.006 to 0.011 below it at every clock, so the replay never found a settled clock. A constant update offset is a DC error of the awake loop, which the DC rows judge, so the replay now takes each integrator's mean miss over the last quarter of the record out before it compares, as it already did for the common modes. A gain error still never settles (tcltest replay-3, replay-9, replay-10).

### Counter leakage at ff_hot

The first counter released the loop two clocks early at ff_hot: a 1 fF latch node that floats for a clock leaked 0.7 V through its off PMOS pass device (8 nA/um at 105 C). A 3 x 3 um MIM load on each floating node (13 fF) keeps the droop under 0.1 V.

### Leakage against channel length at ff_hot

NMOS leakage rises with length (3.7 nA/um at L = 0.13 um, 25 nA/um at 0.5 um) while PMOS leakage falls (8.2 to 0.7 nA/um). Switches whose source sits at 0.2 V or more with the gate at 0 leak only picoamperes. The phase generator's power-down current is mostly the 8 um header and the PMOS of the NMOS-line drivers.

### Drawn slice: unequal branch wiring moved the threshold

The first drawing of the comparator slice gave each net its own Metal3 track in the order its stubs needed. On the extracted slice dl carried 9.2 fF of wiring against 7.6 fF on dr, or ran beside the clkb track, and inn ran beside the vdd column line. At code 8 and tt the extracted slice still decided 0 at +50 mV, where the schematic flips between +20 and +30 mV, and trim_range read a span of 6.5 mV. The tracks of dl and dr, and of ol and or, now span mirror images about the slice's axis or the same stretch, their stubs share one length, tail tracks close each group of paired tracks, a second vdd line flanks inp, and each side's trim gates share one Metal1 bar in place of a long Metal3 track. The extracted wiring is now 9.2 and 9.7 fF on dl and dr, 13.7 and 13.9 fF on ol and or, and 12.2 fF on each input.

### Trim diluted by the drawn wiring

On the extracted slice the trim step at ss_cold is 2.1 to 2.3 mV, a span of 16.6 mV against 30 mV (trim_range). The 0.3 um MOS units are small against the 9 to 10 fF of wiring on each branch node, which the schematic does not carry. Not fixed: the trim units need sizing against the extracted branch load. Listed in signoff/pending.

The slice redrawn for the MOS trim units of the third cut (below) carries 7.6 and 7.7 fF of wiring on dl and dr. On it trim_range reads a span of 21.5 mV at ss_cold (steps of 3.1 to 3.6 mV), 30.7 mV at tt and 36.8 mV at ff_hot. A copy of the ss_cold deck with the wiring on dl and dr removed, and the trim row given the schematic's junction areas, reads 26.3 mV, close to the schematic's 27.1 mV. The wiring costs about a tenth of the span and the extracted junction areas another tenth, but ss_cold misses 30 mV even without them. Not fixed: the trim units need sizing for ss_cold. Listed in signoff/pending.

### Folded rhigh open at one end

Asked for a two-segment snake, the kit's Magic rhigh generator left 0.13 um of poly missing between one contact head and the resistor body. The drawn delay line then failed Rhi.a, Rhi.d and Rhi.f, and LVS found no resistor. The delay line is now two straight 20 um segments joined by Metal2 at their far ends, which LVS merges into the 40 um of the netlist.

### rhigh lost its implants in the column

Magic writes rhigh without the EXTBlock and nSD layers that the kit's rules and Magic's own GDS reader need, so the layout script writes those two layers into a small GDS cell of its own and reads it back with `gds readonly`. The slice then matched but the column did not, because a second `gds write` in one Magic session left the rhigh cell without its pSD. Each GDS file is now drawn in its own Magic run (DRAW=slice and DRAW=array in the Makefile).

### Small MIM drawn without a contact

With its default 0.2 um contact surround, the kit's cap_cmim generator draws no Vmim in a MIM under 1.54 um, so the 1.5 um tail capacitor's top plate would float. The layout passes a 0.18 um surround, which leaves one Vmim inside the kit's enclosure rules.

### TopMetal1 too close across flipped slices

The MIM top plates of two slices that share a vss rail came 1.6 um apart against the 1.64 um of TM1.b. The capacitors now keep their TopMetal1 0.85 um from the slice edge.

### Branch wiring of the redrawn slice

The first drawing of the slice with MOS trim units carried 8.5 and 8.7 fF of wiring on dl and dr, 2.8 fF of it to tail. The Metal2 stubs of the common-centroid row alternate dl, tail and dr, and the dl stubs ran 2.5 um beside the tail stubs down to a tail track placed under the dl track. The tail track now runs next to the pmos row, so its stubs are short, and the dl, dr, ol and or tracks keep 1 um from every neighbour but their partner. That gave 7.6 and 7.7 fF on dl and dr. ol and or had differed by 1.4 fF because ol ran beside the rst track, and the same spacing brought them to 8.70 and 8.75 fF.

### Junction areas of the extracted trim row

In the extracted slice Magic gives one trim device per branch node the whole diffusion of that node (as=9.17p ps=69.08u in the netlist) and as = 0 to the other trim devices, whose source and drain are both the branch node. The kit's model replaces as = 0 with its default areas, so the extracted trim row carries about 12.5 square microns of junction on each branch node, against about 4 in the schematic. trim_range at ss_cold on the extracted slice read a span of 21.5 mV. The same deck with the trim devices given the schematic's areas read 23.8 mV. Not fixed, because the extraction belongs to signoff.

### Decisions that are not monotonic near the threshold

A sweep in 2.5 mV steps at code 8 and tt on the extracted slice decides 1 from +2.5 to +10 mV, 0 from +12.5 to +17.5 mV and 1 from +20 mV on; the schematic flips back once between +17.5 and +20 mV. The bisection of trim_range then reads a first step of 23 to 26 mV at tt and ff_hot, and its spans there (37.7 and 54.8 mV) are not trustworthy. Not fixed; it belongs with the tail and trim redesign. Listed in signoff/pending.

### Comparator 9 off its tap in test mode

With TEST high and the tester drive ramped from 12 to 32 mV, comparator 9 (tap at 22.2 mV) stayed low throughout at tt (test_mode, CI of the previous revision), so its threshold at code 8 was more than 9.7 mV above the tap. A ramp to 42.2 mV still did not cross it. The ramp now runs from 30 mV below to 30 mV above the tap, still 14 mV inside the thresholds of comparators 8 and 10, and the figure is measured: comparator 9 first decides high at 42.3 mV of drive, 19.35 mV above its tap (`signoff sim`, tt, schematic), against 11.1 mV allowed. The slice alone sits 6.9 to 7.4 mV above its tap at code 8 with no mismatch (trim_range, extracted), a systematic offset whose source in the slice is not traced, and the test path adds about 12 mV; the 1 kohm tester source and test switches that feed all eighteen comparators' gates, against V2's OTA in normal operation, are the first suspect for that part. Not fixed.

The same run showed a fault in the measurement: before the loop is released every DOUT is low, and the post judged comparators 8 and 10 over every clock from the first, so comparator 8's low decisions during the release read as a neighbour on the wrong side. The post now judges the decisions from the last clock before the drive starts to ramp, and tcltest cases cover a release with every decision low, a neighbour that crosses during the ramp and a drive that never ramps.

### Flash thresholds depend on the path to their inputs

The threshold_source bench runs the flash on its divider (both schematic), with V2 fed through the second integrator's 1.13 kohm output resistance and ATP and ATN through the tester's 1 kohm source, each into the flash's own switches. It finds the thresholds of comparators 0, 9 and 17 at code 8 by bisection over 150 mV either side of the tap (11 steps, 0.15 mV), a trial being the decision at the second rising edge of a clock at the modulator's period, once through each path. At tt it reads:

| comparator | test path | V2 | difference |
|---|---|---|---|
| 0 | +108.47 mV | +91.63 mV | 16.84 mV |
| 9 | -4.47 mV | -3.15 mV | 1.32 mV |
| 17 | -93.68 mV | -76.25 mV | 17.43 mV |

At ff_hot the paths differ by 43.65 mV: comparators 0, 9 and 17 read +77.86, -1.54 and -63.65 mV through the test path against +35.67, +1.10 and -20.00 mV through V2. At ss_cold the run read comparator 0 at +74.63 mV through the test path against +77.71 mV through V2, and comparator 9 at -8.28 against -6.08 mV, and then stopped at comparator 17, where ngspice warned of a singular matrix at a divider node in its operating point, which the bench takes as a failure. The same bench with a 40 ns clock read 17.58 mV at tt, so the length of the reset phase hardly matters. The end comparators sit 76 to 108 mV from their taps on the real string, against about 10 mV for a slice on Thevenin sources. A waveform run at tt (comparator 0, 160 mV of drive) shows why: when the eighteen tails start, every tap is pushed up by 70 to 160 mV and the flash inputs by 130 to 260 mV, the taps recover with a time constant of about 5 ns, and the branches are released about 1.5 ns after the edge, so they integrate on moving taps and inputs.

Four variants were run outside sign-off (tt, schematic, 40 ns clock, the other settings as above). The first three replace the delay line by an ideal reset source and hold the tail at VSS in reset with a 0.3 um / 0.13 um NMOS on clkb:

| variant | comparator 0, test / V2 | comparator 9 | comparator 17 | largest difference |
|---|---|---|---|---|
| release 3 ns after the edge | +88.80 / +81.77 mV | -1.14 / -0.62 mV | -67.76 / -60.62 mV | 7.15 mV |
| release 8 ns after the edge | +13.51 / +6.65 mV | +5.24 / +5.83 mV | +10.81 / +17.67 mV | 6.86 mV |
| release at 8 ns, 1.5 fF from each branch to the gates of the other branch's pair | +24.64 / +17.49 mV | +3.13 / +4.01 mV | -1.14 / +6.01 mV | 7.15 mV |
| present slice, 1 pF on each flash input | +113.89 / +106.42 mV | -4.47 / -3.44 mV | -99.24 / -91.48 mV | 7.76 mV |

A late release takes the end comparators from about 90 mV to within 18 mV of their taps, because the string has recovered, but the difference between the paths stays near 7 mV whatever the release time, with the branches neutralised, and with three times the capacitance on the inputs. It has opposite signs at comparators 0 and 17 and is under 1 mV at comparator 9, where the other comparators split evenly, so the suspect is the other seventeen comparators' decisions kicking the shared inputs while the comparator at its threshold is still deciding. The two paths also differ inside the flash. The V2 switches have 0.3 um NMOS and the test switches 0.13 um NMOS, so the side of the input pair at the low end of the range sees a lower source resistance in test mode, and the imbalance changes sign between comparators 0 and 17. A fifth variant, the present slice with the V2 switches' NMOS made 0.13 um long like the test switches (tt, 40 ns clock), read comparator 0 at +107.59 mV through the test path against +101.73 mV through V2 (5.86 mV, against 17.2 mV without the change) and comparator 9 at -4.61 against -4.32 mV. It was not taken into the flash, because its effect at the other corners and on the loop was not run. Not fixed. The slice was not changed, because every change to it needs the drawn slice redrawn and matched.

The flash bench is slow. At tt its 78 trials took 14.5 minutes beside five other simulations, about 11 s a trial against about 0.65 s for a slice trial (trim_range), and a 40 ns clock with a 0.1 ns step saved only a third. A trim search through the test path with the eighteen-comparator load (about 44 trials a comparator) would cost several minutes a sample at that rate, so the trim rows still search the slice alone from 2 kohm. Holding the tail in reset would let a trial use a short clock from a valid operating point, which is where the saving lies.

### Comparator offsets at the end taps

A 3 um / 0.13 um PMOS tail decided within 0.5 ns of its own edge, and comparators 0 and 17 sat +65 to +70 and -48 to -60 mV from their taps with no mismatch, which read as outliers of the sigma row. The gates take the tail edge's kick through unequal source impedances (the tap string holds the kick charge for 3 to 4 ns), and the threshold also depends on the previous decision. A 0.3 um / 2 um tail brought the end comparators within 7 mV but decided in 20 ns.

With the tap impedance made equal to V2's (2 kohm) the same slice sat within 1.5 mV of comparator 0's tap, which confirmed the mechanism. Dummy PMOS on each input gate, switched by clkb to cancel the channel charge, took the offset only from 59 to 33 mV, because their charge moves at another moment of the edge than the input pair's, and they cost four devices. The slice now releases its reset through a 40 um rhigh line from clkb, so the input pair turns on into the held branch nodes and the kick has drained before the branches integrate. Comparator 0 then sits about 10 mV and comparator 17 about 2 mV from comparator 9's threshold at tt, and a decision takes 6.4 ns at ss_cold (harness on the slice, 2 mV overdrive). The slow release made the reset devices' mismatch an offset, so the dl and dr resets are now 1 um / 0.5 um.

### Trim step follows the input pair

A capacitor on a StrongARM branch node shifts the threshold by (dC/C)(I/gm). Eight sizings (tail strength, 2 to 8 um inputs, MIM or MOS units) all left the largest step 2.1 to 2.6 times the smallest over corners and the taps of comparators 0, 9 and 17, against the 1.33 that the 4.3 to 5.7 mV window allows.

Part of that spread came from the units themselves. A MOS capacitor with its gate on the branch node only inverts once the node passes the threshold voltage, so it counts for more at ff_hot. The units are now NMOS with the gate on the trim bit and the channel on the branch node, inverted over the whole integration, 0.6 um long so that their threshold stays low at ss_cold, on a 3.5 um MIM on each branch. Inputs pushed toward weak inversion (8 um / 0.3 um under a weak tail) made the corner spread worse (1.62 for comparator 0 between ss_cold and ff_hot), trim on the latch outputs worse still (2.3). An NMOS load with its gate on the branch node, which inverts earlier at ff_hot, cut comparator 0's spread from 1.65 to 1.51 but costs two devices over the budget. The step still follows the input pair's I/gm, which grows from ss_cold to ff_hot and from comparator 9 to the end comparators. Not fixed.

### Comparator tail stall

With clkb driven straight from a source (0.1 to 0.2 ns edges), ngspice stopped at the comparator's tail node. The trim and trim_range benches now drive clkb through the flash's clock inverter, scaled to one slice's share of its width. The new slice still stopped trim_range at tt 6 ns into a run, before any edge, with the tail floating in reset between off devices. A 3.4 fF MIM on the tail removed the stop.

### Offset sigma of the slice

Six to eight fixed-seed mismatch samples of comparator 9 at tt gave an offset sigma of about 12.5 mV for the first cut's slice and about 13 mV for the new one (harness on the slice), against 7 mV by design and the 10 mV row. Four times the input pair's area moved two samples by only 3 mV. Switching off the reset devices' mismatch brought the sigma to about 7 mV, so the slow reset release is a main contributor. The trim bench's offset search at comparator 9 on the final slice, run alone over the 30 fixed-seed samples of each corner, read 6.30 mV at tt, 4.18 mV at ss_cold and 8.32 mV at ff_hot (schematic), so the harness, with its own source impedances, reads high.

### Latch held at its metastable point by long time steps

Threshold searches on the slice with a 0.5 ns maximum step gave thresholds that were not monotonic in the trim code. The waveforms showed both latch outputs sitting at 0.6 V for the whole cycle: gear integration with steps far longer than the latch's regeneration time damps the unstable mode, so the simulated latch never decides. With 10 ps steps the same trials decided within 2 ns. The slice benches now hold the step to 25 ps for 15 ns after each rising clock edge with a breakpoint source; 10 ps and 25 ps gave the same threshold, a 6 ns window did not (the ss_cold decision takes up to 8 ns with its output latch). Any deck that reads a comparator decision needs the same care.

The window later cost most of the CI run: 90 trim samples of about 270 s each, about 24,000 CPU seconds, with about 3,600 timepoints a clock against about 840 without it. A breakpoint makes ngspice cut its next step to a tenth of the gap, so points every 25 ps gave about five steps per gap. With the delayed-release slice, `trtol=0.5` among the simulator options and the trim decks' `reltol=1e-4`, the window no longer changes a figure. The trim bench without it, run outside sign-off on sample 5 of each corner, gave the same codes and thresholds within 0.2 mV at all three comparators (tt 83 s against 270 s), and eight ss_cold samples through `signoff sim` gave the CI revision's offsets and codes, with one after-trim error 0.1 mV lower (2.10 against 2.20 mV). trim_range on the extracted slice at ss_cold read the CI revision's figures exactly, in 58 s against 246 s. No decision read in these runs sat between the rails. Both trim decks now run without the window, and the comparator configuration takes the same simulator options as the modulator's. At tt sample 5, `reltol=1e-3` moved comparator 9's threshold by 0.4 mV and a 1 ns maximum step moved its after-trim threshold by 0.6 mV, so both stay as they were; `reltol=1e-5` moved the threshold by 0.3 mV, about the step-control error these figures carry.

### Whole modulator too slow to simulate

The first assembly had 2216 MOS (dac_select 788, phase_gen 625) and ran at about 50 s a clock. The injection scheme above removed the register and the second selection, dac_select shrank to 292 MOS, and the phase generator lost its loaded delay chains.

### The solver option never reached ngspice

The whole-modulator decks asked for KLU with an `.option klu` line in their shared include, but the logs of every run said "Using SPARSE 1.3": the line came after the simulator options that signoff writes at the top of the deck, and ngspice kept its default solver. The earlier comparison of the two solvers in the README therefore compared two runs of the same solver. KLU is now one of the simulator options in signoff/palisade.toml, where it takes effect. On the timing deck at tt it cut the start from 100.7 s to 74.6 s and a converting clock from 13.0 s to 9.3 s, with the same timepoints and iterations.

### Divider string open, then powered taps in power-down

The first divider had t36 and vref as separate ports with nothing between them, so the string carried no current. Later, with the switch drivers on the gated supply, every PMOS switch half turns on in power-down, and a string held at VREF would have fed the OTAs' preset devices through them. The power-down switch is now a PMOS at the top of the string, so every tap falls to VSS in power-down. That switch later cost the DC gain ("Loop gain high at ss_cold: the divider's top switch") and moved to the foot of the string, so the taps now sit at VREF in power-down. The phase lines are by then driven from the always-on supply and stay off, and the tap selection's PMOS switches, which do half turn on, lead only to off switches. The powerdown bench (`signoff sim`, schematic) read 1.43 uA at ff_hot against 0.77 uA before, 0.68 uA of it from the reference pin, and 3.75 nA on the worst pin against 7.83 nA, with both inputs at 0.4 V.

### Phase non-overlap too short at ff_hot

Four delay cells with 120 fF loads gave 6.7 ns of non-overlap at ss_cold but 3.0 ns at ff_hot, and with 240 fF loads 4.0 ns at ff_hot (phase_gen bench). The chain now has six cells with 240 fF loads, which should give about 6 ns at ff_hot; that chain's phase_gen bench run did not finish in this session, so its non-overlap is not measured yet.

### ngspice replaces a node named like a parameter

On an instance line, a node past about the 100th position whose name matches a `.param` (vdd) is replaced by the parameter's value, leaving a floating net. The flash therefore takes its supply as vddg in every deck.
