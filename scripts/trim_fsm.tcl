#!/usr/bin/env tclsh
# Trim-search FSM: self-checking bench and reset test in Icarus

source [file join [file dirname [file normalize [info script]]] logic.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build trim_fsm]}]
file mkdir $work
set rtl [list [file join $root rtl trim_fsm.sv] [file join $root rtl flash_comparator.sv]]

# Run the search over eighteen comparators with noisy, slow-settling decisions
set bench [file join $work trim_fsm_tb.vvp]
logic::run iverilog -g2012 -o $bench {*}$rtl [file join $root benches trim_fsm_tb.sv]
set output [logic::run vvp -n $bench]
puts $output
set failures [logic::figure $output failures]

# Check every output for X and Z after reset
set bench [file join $work trim_fsm_reset.vvp]
logic::run iverilog -g2012 -o $bench [lindex $rtl 0] [file join $root benches trim_fsm_reset.sv]
set output [logic::run vvp -n $bench]
puts $output
set unknown [logic::figure $output unknown_outputs]

puts "failures = $failures"
puts "unknown_outputs = $unknown"
