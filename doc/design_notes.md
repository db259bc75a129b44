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

With the release fixed, the tt wake-up run still lets V2 reach 0.94 of full scale against 0.49 in the behavioural run. Replaying the loop equations on the run shows the first integrator's updates within 1% but the flash reading V2 well short of its settled value: the second OTA's phase-2 loop bandwidth is 3.9 to 6.6 MHz (ota_loop), so V2 is still settling when the flash latches at the start of phase 1. Not fixed yet: the second OTA needs about twice its phase-2 bandwidth; the rows that depend on the converting loop are listed in signoff/pending.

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

A capacitive trim on the StrongARM's internal nodes shifts the threshold by a fraction of the input pair's overdrive, which grows from ss_cold to ff_hot, so the step varied from 2.45 to 8.01 mV against the 4.3 to 5.7 mV window (trim_range, first cut). A kicked-gate trim tried on the way reached 4.4 mV a step at ss_cold but stalled ngspice at ff_hot. The comparator now in place keeps a capacitive trim, whose step is 4.9 to 5.8 mV at tt and 7.1 to 9.9 mV at ff_hot (trim_range), so the step stays outside its window and is listed in signoff/pending.

## Amplifiers and bias

### OTA outputs latched at the supply

With the integrators in reset (feedback capacitor shorted), both OTAs of the first cut went to VDD within 0.5 us of enable and stayed there: the CMFB acted through the first stage, and once the PMOS input pair was cut off nothing pulled the outputs down. The OTA now defines its first-stage common mode with a resistor midpoint, applies the CMFB to the output current sources, and has small pull-downs driven from the CMFB sense node. The common-mode loop of the first cut also had -30 degrees of margin in the hold phase; the refresh capacitors are now both at vcm in phase 1.

### Bias current five times too high, then a stalled start

The first constant-gm core ran in strong inversion at W/L = 1; it now runs near weak inversion with a 31 kohm rppd. In the whole modulator the bias then stopped ngspice with "timestep too small" at its gate line. The causes found were a start-up pull-up of 0.15 um / 20 um, the rppd body tied to VSS while the branch foot floats in power-down, a slow enable edge from a minimum inverter driving 140 um of switch gates, and the rppd delay lines of the phase generator (below). The pull-up is now 0.5 um / 10 um, the rppd body is the branch foot, and the enable buffers are inv_4.

## Logic, levels and simulation

### RC delay lines stalled the whole-modulator transient

The phase generator first made its 2 ns and 5 ns delays with rppd resistors into MIM capacitors. ngspice then stopped with "timestep too small" a few nanoseconds after clock edges, always reporting the bias gate line, which hid the cause. Replacing the delays with kit delay cells loaded by MIM capacitors removed the failure; starting the transient with `uic` caused the same failure and is no longer used.

### Whole modulator too slow to simulate

The first assembly had 2216 MOS (dac_select 788, phase_gen 625) and ran at about 50 s a clock. The injection scheme above removed the register and the second selection, dac_select shrank to 292 MOS, and the phase generator lost its loaded delay chains.

### Divider string open, then powered taps in power-down

The first divider had t36 and vref as separate ports with nothing between them, so the string carried no current. Later, with the switch drivers on the gated supply, every PMOS switch half turns on in power-down, and a string held at VREF would have fed the OTAs' preset devices through them. The power-down switch is now a PMOS at the top of the string, so every tap falls to VSS in power-down.

### Phase non-overlap too short at ff_hot

Four delay cells with 120 fF loads gave 6.7 ns of non-overlap at ss_cold but 3.0 ns at ff_hot, and with 240 fF loads 4.0 ns at ff_hot (phase_gen bench). The chain now has six cells with 240 fF loads, which should give about 6 ns at ff_hot; that chain's phase_gen bench run did not finish in this session, so its non-overlap is not measured yet.

### ngspice replaces a node named like a parameter

On an instance line, a node past about the 100th position whose name matches a `.param` (vdd) is replaced by the parameter's value, leaving a floating net. The flash therefore takes its supply as vddg in every deck.
