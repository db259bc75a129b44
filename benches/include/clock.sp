* Clock pin drive at the period the bench sets

* Repeat the clock from the middle of its high phase.
* ngspice rounds the start of a repeating source's period below the period at some clocks (the 98th, 108th and 125th
* of 312.5 ns) and then skips the breakpoint at the end of the edge, which stopped converting runs on those edges.
vclk clks 0 pwl(0 {vdd} {period/4} {vdd} {period/4+100p} 0 {3*period/4} 0 {3*period/4+100p} {vdd} {period} {vdd}) r=0 td={period/4}
rclk clks clk 200

* Hold the whole-modulator runs to a 2 ns maximum step, taken by each deck's tran line as $&tmax.
* With 5 ns a DC run at ss_cold stopped 8.75 ns after a rising edge, while the flash decides.
.csparam tmax=2n
