# Simulator cost tests
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cpu.tcl]

set netlist {
.subckt pair a b vdd vss
xn a b vss vss sg13_lv_nmos w=1u l=0.13u
xp a b vdd vdd sg13_lv_pmos w=2u
+ l=0.13u
.ends
.subckt top a vdd vss
* two pairs and passives
x1 a n1 vdd vss pair
x2 n1 n2 vdd
+ vss pair
xc n2 vss cap_cmim w=5u l=5u
xr n2 a vss rhigh w=1u l=2u
xm3 a n2 vss vss sg13_lv_nmos w=1u l=1u $ a comment names pair
.ends
}

test mos-1 {counts devices through the hierarchy, continuations and comments} -body {
    cpu::mos_count [cpu::subcircuits $netlist] top
} -result 5

test mos-2 {a leaf cell counts its own devices} -body {
    cpu::mos_count [cpu::subcircuits $netlist] pair
} -result 2

test mos-3 {an unknown cell fails} -body {
    cpu::mos_count [cpu::subcircuits $netlist] nothere
} -returnCodes error -match glob -result {*no subcircuit nothere*}

set log {
Transient iterations = 400
Transient timepoints = 100
Transient analysis time = 2.0
Transient iterations = 1400
Transient timepoints = 400
Transient analysis time = 9.0
}

test cost-1 {the clocks cost the second report less twice the first} -body {
    set cost [cpu::per_clock [cpu::rusage_reports $log] 10]
    list [dict get $cost timepoints_per_clock] [dict get $cost iterations_per_timepoint] \
        [dict get $cost seconds_per_clock]
} -result {20.0 3.0 0.5}

test cost-2 {a single report fails} -body {
    cpu::per_clock [lrange [cpu::rusage_reports $log] 0 0] 10
} -returnCodes error -match glob -result {*two rusage reports*}

test cost-3 {reports in the wrong order fail} -body {
    cpu::per_clock [lreverse [cpu::rusage_reports $log]] 10
} -returnCodes error -match glob -result {*cost no*}

test cost-4 {a report without its iterations fails} -body {
    cpu::rusage_reports "Transient timepoints = 100\nTransient analysis time = 2.0"
} -returnCodes error -match glob -result {*lacks*}

cleanupTests
