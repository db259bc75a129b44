# Trim search of the flash comparators

package provide trim_search 1.0

namespace eval trim_search {
    namespace export majority decide search crossing worst
}

# Check that a value is a decision
proc trim_search::is_decision {value} {
    return [expr {[string is integer -strict $value] && ($value == 0 || $value == 1)}]
}

# Take the majority of an odd number of decisions
proc trim_search::majority {decisions} {
    set count [llength $decisions]
    if {$count == 0 || $count % 2 == 0} {
        error "majority needs an odd number of decisions, got $count"
    }
    set ones 0
    foreach decision $decisions {
        if {![is_decision $decision]} {
            error "not a decision: '$decision'"
        }
        incr ones $decision
    }
    return [expr {2 * $ones > $count ? 1 : 0}]
}

# Reduce a callback answer (one decision or a list of them) to one decision
proc trim_search::decide {answer} {
    if {[llength $answer] == 1} {
        set answer [lindex $answer 0]
        if {![is_decision $answer]} {
            error "not a decision: '$answer'"
        }
        return $answer
    }
    return [majority $answer]
}

# Search the code from the MSB, keeping a bit when the comparator decides 1.
# The callback gets the trial code and returns one decision or the list of
# decisions taken at that code.
proc trim_search::search {callback {bits 4}} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "bad number of bits '$bits'"
    }
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        set answer [uplevel #0 [list {*}$callback $trial]]
        if {[decide $answer]} {
            set code $trial
        }
    }
    return $code
}

# Find the input at which the decision goes from 0 to 1, by bisection.
# The callback gets an input value and returns one decision or a list.
proc trim_search::crossing {callback low high {count 12}} {
    foreach value [list $low $high] {
        if {![string is double -strict $value]} {
            error "bad bound '$value'"
        }
    }
    if {$low >= $high} {
        error "empty interval $low to $high"
    }
    if {[decide [uplevel #0 [list {*}$callback $low]]] != 0} {
        error "decision is already 1 at the lower bound $low"
    }
    if {[decide [uplevel #0 [list {*}$callback $high]]] != 1} {
        error "decision is still 0 at the upper bound $high"
    }
    for {set step 0} {$step < $count} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[decide [uplevel #0 [list {*}$callback $middle]]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Pick the value of largest magnitude
proc trim_search::worst {values} {
    if {[llength $values] == 0} {
        error "no values to pick the worst of"
    }
    set worst {}
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
        if {$worst eq {} || abs($value) > $worst} {
            set worst [expr {abs($value)}]
        }
    }
    return $worst
}
