# palisade-sigma datasheet

palisade-sigma converts a differential analog input into an 18-line thermometer code at 3.2 MHz, for a 100 kHz signal band after decimation by 16. It is woken by EN for each telemetry sample and powered down in between. All figures in this datasheet are from schematic simulations; the README's results table names the run behind each one.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| reference VREF | 0.8 V, about 30 uA into the divider |
| input common mode | 0.4 V |
| input source resistance | 100 ohm per pin or less, as in every conversion figure |
| full scale | +/-0.8 V differential |
| clock | 3.2 MHz, 50 % duty cycle, high is phase 1 |
| temperature | -20 to 105 C |

## Normal operation

Hold EN low to power the macro down; the clock may keep running. When EN rises, the bias and both OTAs start at once, EN is synchronised on two CLK edges, the loop is held in reset for four more clocks, and then it is released on a rising CLK edge, about 1.9 us after EN. DOUT[17:0] changes a few nanoseconds after each rising CLK edge and must be read on the falling edge. The quantizer output is Y = (number of DOUT lines high - 9) / 9 of full scale, delayed by one clock against the input.

INP and INN are switched-capacitor inputs. Each pin draws an average current in proportion to its distance from 0.4 V, so the source resistance turns that current into a gain error. A source of tens of kilohms per pin takes up most of the 1% of full scale allowed for DC transfer error, and an unbuffered resistive divider of 100 kohm or more exceeds it, so buffer such a source.

RSTL high holds both integrators and the injection network in reset at any time; the comparators keep deciding.

## Trim procedure

Each comparator has a 4-bit offset trim on TRIM[4k+3:4k]; code 8 is zero shift, and a higher code raises the threshold by about 5 mV a step. The tester finds each code as follows:

1. Raise EN, RSTL and TEST, and wait at least 2 us for the start-up count.
2. For comparator k, drive ATP - ATN to its threshold (2k - 17) x 22.22 mV plus 2.5 mV, at 0.411 V common mode (18.5 d, the common mode of the threshold taps), and let it settle.
3. Start with code 8 (MSB set). For each bit from the MSB down, wait two clocks after setting the trial code, take seven decisions of DOUT[k] on falling CLK edges, and keep the bit set when the majority is 1, else clear it. Then set the next lower bit and repeat.
4. The final code is the one nearest the tap, within half a step. Store it, XOR 8, in the fuses, so that an unblown fuse gives zero shift.

`scripts/trim_search.tcl` implements steps 3 and 4, and `scripts/trim.tcl` runs them on one comparator slice in simulation.

## Trim-search FSM

The trim-search FSM (`rtl/trim_fsm.sv`) runs steps 3 and 4 on chip for all eighteen comparators in turn and shifts the codes out for the fuses. It is a separate synthesised block, clocked by CLK inverted, so it reads DOUT on the falling CLK edge as the macro requires.

| port | direction | function |
|---|---|---|
| clk | in | CLK inverted |
| rst_n | in | asynchronous reset, low active |
| test | in | high: the FSM drives TRIM with its trial and found codes; low: TRIM = fuse XOR 8, and any search ends |
| start | in | rising edge: the tester has settled the level of comparator `index`, start its search |
| dout[17:0] | in | the macro's DOUT |
| fuse[71:0] | in | fuse contents, four bits a comparator, code XOR 8 |
| trim[71:0] | out | to the macro's TRIM pins |
| index[4:0] | out | comparator whose level the tester must drive |
| searching | out | high while a search runs |
| search_done | out | high from the end of a search until the next start |
| shift_valid, shift_data | out | after the last search, 72 fuse bits, one a clock, comparator 0 first, LSB first, each code XOR 8 |
| all_done | out | high once every code has been shifted out, until test falls |

Each search takes 36 clocks: for each of the four bits from the MSB down, two clocks for the slice to settle on the trial code and seven decisions, with the bit kept when at least four are high. A whole trim of eighteen comparators takes 648 clocks of search plus the tester's own settling time per level and 72 clocks of shift-out. With TEST low and unblown fuses every comparator sits at code 8, zero shift.

The FSM's figures come from `signoff run` of signoff/palisade.toml: the bench `trim_fsm` checks eighteen real-number comparators whose offsets need every code from 0 to 15, with three decisions in every seven turned to the wrong side, each code applied two decisions late and each level moved late before its start; the Icarus reset test finds no unknown output after reset. The stock OpenROAD flow (`scripts/trim_fsm_flow.tcl`, with a fifth of the 312.5 ns period given to input and output delay) routes it with no violation, and with a 5% derate its worst setup slack is 184.6 ns at the slow corner and its worst hold slack 0.13 ns at the fast corner (`signoff sim` of trim_fsm_flow, routed netlist).
