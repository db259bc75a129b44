# Real-number model tests against the loop equations and outside figures
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
source [file join $here cases loop_records.tcl]

set folder [makeDirectory model_scratch]
set binary [model::build $folder]
set amplitude [expr {pow(10, -4 / 20.0)}]

test model-1 {the ideal model gives the loop equations' own decisions} -body {
    set record [model::run $binary $folder {} [dict create clocks 512 amplitude $amplitude bin 5]]
    set reference [loop_records::run 512 $amplitude 5]
    set differences 0
    foreach a [dict get $record y] b [dict get $reference y] {
        if {abs($a - $b) > 1e-9} {
            incr differences
        }
    }
    set differences
} -result 0

# The plan's behavioural run of the loop equations read 85.9 dB at -4 dBFS over 16384 points
test model-2 {ideal SQNR at -4 dBFS over 16384 points near the plan's 85.9 dB} -body {
    set record [model::run $binary $folder {} [dict create clocks 16384 amplitude $amplitude bin 67]]
    set sqnr [measure::sndr [dict get $record y] 67 512]
    expr {abs($sqnr - 85.9) < 1.5 ? "near" : $sqnr}
} -result near

test model-3 {the noise transfer function is (1 - z^-1)^3} -body {
    set record [model::run $binary $folder {linear 1} [dict create clocks 12 impulse 4]]
    lmap value [lrange [dict get $record y] 4 9] {format %.6f $value}
} -result {1.000000 -3.000000 3.000000 -1.000000 0.000000 0.000000}

test model-4 {a delayed path of the wrong sign loses the third order} -body {
    set record [model::run $binary $folder {linear 1 delayed -1} [dict create clocks 12 impulse 4]]
    lmap value [lrange [dict get $record y] 4 7] {format %.6f $value}
} -result {1.000000 -3.000000 1.000000 1.000000}

test model-5 {an unknown parameter fails} -body {
    model::run $binary $folder {gain9 1} [dict create clocks 8]
} -returnCodes error -match glob -result {*unknown parameter gain9*}

test model-6 {a DAC level 0.01 high at q = 0 pulls the mean output down} -body {
    set record [model::run $binary $folder {dac_error {0 0 0 0 0 0 0 0 0 0.01 0 0 0 0 0 0 0 0 0}} \
                    [dict create clocks 256 dc 0.0]]
    set ideal [model::run $binary $folder {} [dict create clocks 256 dc 0.0]]
    set shift [expr {([tcl::mathop::+ {*}[dict get $record y]] - [tcl::mathop::+ {*}[dict get $ideal y]]) / 256.0}]
    expr {$shift < -0.0005 && $shift > -0.02 ? "moved" : $shift}
} -result moved

removeDirectory model_scratch
cleanupTests
