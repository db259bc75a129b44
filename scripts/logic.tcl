# Figures of the logic benches and the flow

namespace eval logic {}

# Value of the last "name = number" line of a tool's output
proc logic::figure {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> found]} {
            set value $found
        }
    }
    if {$value eq ""} {
        error "logic: no '$name = ...' line in the output"
    }
    if {![string is double -strict $value]} {
        error "logic: '$name' is '$value', not a number"
    }
    return $value
}

# Violations left after detailed routing, from the flow's metrics of its routing step
proc logic::route_violations {metrics} {
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(-?\d+)\s*[,\}]} $metrics -> count]} {
        error "logic: the routing metrics carry no final violation count"
    }
    return $count
}

# Smallest of the corners' slacks
proc logic::worst {slacks} {
    if {[llength $slacks] == 0} {
        error "logic: no slack to judge"
    }
    foreach slack $slacks {
        if {![string is double -strict $slack]} {
            error "logic: slack '$slack' is not a number"
        }
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Run a command, echo its output, and fail with it
proc logic::run {args} {
    puts "run: [join $args]"
    if {[catch {exec {*}$args 2>@1} output]} {
        puts $output
        error "logic: [lindex $args 0] failed"
    }
    return $output
}
