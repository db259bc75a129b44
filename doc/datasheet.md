# palisade-sigma datasheet

palisade-sigma converts a differential analog input into an 18-line thermometer code at 3.2 MHz, for a 100 kHz signal band after decimation by 16. It is woken by EN for each telemetry sample and powered down in between. All figures in this datasheet are from schematic simulations; the README's results table names the run behind each one.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| reference VREF | 0.8 V, about 30 uA into the divider |
| input common mode | 0.4 V |
| full scale | +/-0.8 V differential |
| clock | 3.2 MHz, 50 % duty cycle, high is phase 1 |
| temperature | -20 to 105 C |

## Normal operation

Hold EN low to power the macro down; the clock may keep running. When EN rises, the bias and both OTAs start at once, EN is synchronised on two CLK edges, the loop is held in reset for four more clocks, and then it is released on a rising CLK edge, about 1.9 us after EN. DOUT[17:0] changes a few nanoseconds after each rising CLK edge and must be read on the falling edge. The quantizer output is Y = (number of DOUT lines high - 9) / 9 of full scale, delayed by one clock against the input.

RSTL high holds both integrators and the injection network in reset at any time; the comparators keep deciding.

## Trim procedure

Each comparator has a 4-bit offset trim on TRIM[4k+3:4k]; code 8 is zero shift, and a higher code raises the threshold by about 5 mV a step. The tester finds each code as follows:

1. Raise EN, RSTL and TEST, and wait at least 2 us for the start-up count.
2. For comparator k, drive ATP - ATN to its threshold (2k - 17) x 22.22 mV plus 2.5 mV, at 0.411 V common mode (18.5 d, the common mode of the threshold taps), and let it settle.
3. Start with code 8 (MSB set). For each bit from the MSB down, wait two clocks after setting the trial code, take seven decisions of DOUT[k] on falling CLK edges, and keep the bit set when the majority is 1, else clear it. Then set the next lower bit and repeat.
4. The final code is the one nearest the tap, within half a step. Store it, XOR 8, in the fuses, so that an unblown fuse gives zero shift.

`scripts/trim_search.tcl` implements steps 3 and 4, and `scripts/trim.tcl` runs them on one comparator slice in simulation. The on-chip trim-search FSM that automates this procedure is not built yet.
