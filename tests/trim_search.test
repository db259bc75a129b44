# Trim search tests

package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error}

source [file join [file dirname [file normalize [info script]]] .. scripts trim_search.tcl]

# Model comparator with a linear trim, the tap at 0 mV
proc model_threshold {offset step code} {
    return [expr {$offset + $step * ($code - 8)}]
}
proc model_decision {offset step drive code} {
    return [expr {$drive > [model_threshold $offset $step $code] ? 1 : 0}]
}

# Nearest code to the tap for a model comparator
proc nearest_code {offset step} {
    set best 0
    for {set code 1} {$code < 16} {incr code} {
        if {abs([model_threshold $offset $step $code]) < abs([model_threshold $offset $step $best])} {
            set best $code
        }
    }
    return $best
}

test majority-ones {four ones of seven} {
    trim_search::majority {1 0 1 1 0 0 1}
} 1
test majority-zeros {three ones of seven} {
    trim_search::majority {1 0 1 0 0 0 1}
} 0
test majority-single {one decision} {
    trim_search::majority {0}
} 0
test majority-even {an even count fails} -body {
    trim_search::majority {1 0 1 0}
} -returnCodes error -match glob -result {*odd number*}
test majority-empty {no decisions fail} -body {
    trim_search::majority {}
} -returnCodes error -match glob -result {*odd number*}
test majority-garbled {a garbled decision fails} -body {
    trim_search::majority {1 0 x 1 1 0 1}
} -returnCodes error -match glob -result {*not a decision*}
test majority-analog {a voltage is not a decision} -body {
    trim_search::majority {1 0 0.6 1 1 0 1}
} -returnCodes error -match glob -result {*not a decision*}

# The half-step drive must end on the code nearest the tap
test search-known-codes {offsets from -30 to +30 mV give the nearest code} -body {
    set wrong {}
    foreach offset {-30 -17.4 -9.9 -7.6 -2.4 0 2.4 7.6 12.6 20.1 30} {
        set code [trim_search::search [list model_decision $offset 5.0 2.5]]
        set expected [nearest_code $offset 5.0]
        if {$code != $expected} {
            lappend wrong "$offset: $code, not $expected"
        }
    }
    set wrong
} -result {}
test search-offset-value {an offset of -12 mV needs code 10, 2 mV above the tap} {
    set code [trim_search::search [list model_decision -12.0 5.0 2.5]]
    list $code [model_threshold -12.0 5.0 $code]
} {10 -2.0}
test search-step-factor {a step of 10 mV gives another code than 5 mV} {
    list [trim_search::search [list model_decision -12.0 5.0 2.5]] \
         [trim_search::search [list model_decision -12.0 10.0 2.5]]
} {10 9}
test search-sign {a positive offset lowers the code} {
    list [trim_search::search [list model_decision 12.0 5.0 2.5]] \
         [trim_search::search [list model_decision -12.0 5.0 2.5]]
} {6 10}
test search-order {trial codes go from the MSB down} -body {
    set ::trials {}
    proc record {code} { lappend ::trials $code; return [expr {$code <= 9 ? 1 : 0}] }
    list [trim_search::search record] $::trials
} -result {9 {8 12 10 9}}
test search-votes {a list of decisions is voted} -body {
    proc noisy {code} { return [expr {$code <= 5 ? {1 1 0 1 0 1 1} : {0 0 1 0 1 0 0}}] }
    trim_search::search noisy
} -result 5
test search-garbled {a garbled decision stops the search} -body {
    proc broken {code} { return "timestep too small" }
    trim_search::search broken
} -returnCodes error -match glob -result {*not a decision*}
test search-empty {an empty answer stops the search} -body {
    proc silent {code} { return {} }
    trim_search::search silent
} -returnCodes error -match glob -result {*odd number*}

# Crossing of a model comparator with a known threshold
proc step_at {threshold value} {
    return [expr {$value > $threshold ? 1 : 0}]
}
test crossing-known {threshold of 13.7 mV found within 0.1 mV} -body {
    set found [trim_search::crossing [list step_at 13.7] -100 100 14]
    expr {abs($found - 13.7) < 0.1}
} -result 1
test crossing-negative {threshold of -41.2 mV keeps its sign} -body {
    set found [trim_search::crossing [list step_at -41.2] -100 100 14]
    expr {abs($found + 41.2) < 0.1}
} -result 1
test crossing-inverted {an inverted comparator fails} -body {
    proc inverted {value} { return [expr {$value > 5 ? 0 : 1}] }
    trim_search::crossing inverted -100 100
} -returnCodes error -match glob -result {*already 1*}
test crossing-outside {a threshold above the range fails} -body {
    trim_search::crossing [list step_at 150] -100 100
} -returnCodes error -match glob -result {*still 0*}
test crossing-bounds {swapped bounds fail} -body {
    trim_search::crossing [list step_at 0] 100 -100
} -returnCodes error -match glob -result {*empty interval*}
test crossing-garbled {a garbled bound fails} -body {
    trim_search::crossing [list step_at 0] low 100
} -returnCodes error -match glob -result {*bad bound*}

test worst-order {the larger magnitude wins in both orders} {
    list [trim_search::worst {1.5 -3.2}] [trim_search::worst {-3.2 1.5}] \
         [trim_search::worst {2.0 0.5 -1.0}] [trim_search::worst {-1.0 0.5 2.0}]
} {3.2 3.2 2.0 2.0}
test worst-empty {no values fail} -body {
    trim_search::worst {}
} -returnCodes error -match glob -result {*no values*}
test worst-garbled {a garbled value fails} -body {
    trim_search::worst {1.0 nan? 2.0}
} -returnCodes error -match glob -result {*not a number*}

# Exit non-zero when a case failed
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
