# Trim-search FSM: one clock, CLK inverted at 3.2 MHz
current_design trim_fsm

set period 312.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Tester and flash inputs arrive within a fifth of the period
set_input_delay [expr {0.2 * $period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
