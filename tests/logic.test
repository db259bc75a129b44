# Logic bench and flow figure tests
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts logic.tcl]

test figure-1 {the last line of a figure counts} -body {
    logic::figure "failures = 3\nnoise\nfailures = 0\n" failures
} -result 0

test figure-2 {a figure whose name is part of another is not taken for it} -body {
    logic::figure "unknown_outputs = 2\noutputs = 5\n" outputs
} -result 5

test figure-3 {a missing figure fails} -body {
    logic::figure "trim_fsm_tb: 899 clocks\n" failures
} -returnCodes error -match glob -result {*no 'failures = ...' line*}

test figure-4 {a garbled figure fails} -body {
    logic::figure "failures = x3\n" failures
} -returnCodes error -match glob -result {*not a number*}

test figure-5 {a dotted name matches only itself} -body {
    logic::figure "sta_setup_ns = 1.5\nstaXsetup_ns = 9\n" sta_setup_ns
} -result 1.5

test route-1 {final count, not an iteration's} -body {
    logic::route_violations {{"detailedroute__route__drc_errors__iter:0": 652, "detailedroute__route__drc_errors": 3, "x": 1}}
} -result 3

test route-2 {count as the last entry} -body {
    logic::route_violations "{\"detailedroute__route__drc_errors\": 0\n}"
} -result 0

test route-3 {metrics without the final count fail} -body {
    logic::route_violations {{"detailedroute__route__drc_errors__iter:4": 0}}
} -returnCodes error -match glob -result {*no final violation count*}

test worst-1 {smallest slack, either order} -body {
    list [logic::worst {0.38 -0.13}] [logic::worst {-0.13 0.38}]
} -result {-0.13 -0.13}

test worst-2 {no slack fails} -body {
    logic::worst {}
} -returnCodes error -match glob -result {*no slack*}

test worst-3 {a garbled slack fails} -body {
    logic::worst {0.2 INF?}
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
