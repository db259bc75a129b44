# Design notes

Each entry is a failure met while designing palisade-sigma, with its cause and its fix.

## Delayed injection: a plate parked on t18 floats far from the common mode

Working the charge through by hand showed that a delayed capacitor holds the charge C (vcm - V2) from its sampling phase, whatever its tap-side plate does afterwards. With that plate parked on t18 during the hold, the floating plate sits at 2 vcm - V2, up to 0.25 V from the common mode, so its off switches leak at full rate at ff_hot. Parking on t18 also loses the Y/2 level, which then has to come back at the dump.

The tap-side plate now stays on the Y/2 tap of its own sample for the whole hold and the dump. It moves to that tap in phase 2 of the sampling cycle, and from the next rising edge it is held there by the injd line, which the selection drives from the previous cycle's code. The floating plate then sits within half the quantization error (11 mV) of the common mode, and the dump with plates crossed delivers exactly -C e[n-1].

## SNDR of a short record: the tone fit broke the window

The first spectrum procedure fitted and removed the tone and the mean before a Hann window. On 256-point records of the ideal loop it read 50 to 60 dB instead of about 85 dB, because forcing bins 0 and tone to zero removes the leakage that the window's neighbouring bins rely on to cancel. The procedure now windows the raw record, counts the tone over its three main-lobe bins and leaves bins 0 and 1 out of the noise. The ideal loop then reads 84 to 85 dB at every record length from 1024 to 16384 points (tcltest case sndr-7).
