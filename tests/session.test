# Decisions read from a simulator's answer
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts session.tcl]

test decisions-1 {high and low against half the supply, in clock order} -body {
    read_decisions {{decision2 = 1.1e-03} {noise} {decision1 = 1.19e+00} {decision3 = 6.1e-01}} 3 1.2
} -result {1 0 1}

test decisions-2 {half the supply depends on the corner's supply} -body {
    list [read_decisions {{decision1 = 0.56}} 1 1.08] [read_decisions {{decision1 = 0.56}} 1 1.32]
} -result {1 0}

test decisions-3 {a missing decision fails} -body {
    read_decisions {{decision1 = 1.2}} 2 1.2
} -returnCodes error -result {no decision at clock 2}

test decisions-4 {a garbled decision fails} -body {
    read_decisions {{decision1 = failed}} 1 1.2
} -returnCodes error -result {no decision at clock 1}

cleanupTests
