# Simulator cost of the whole modulator
source [file join [file dirname [file normalize [info script]]] measure.tcl]
namespace eval ::cpu {}

# Read the subcircuits of a SPICE text: name -> list of instance lines, continuations joined
proc ::cpu::subcircuits {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set cells [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        switch -glob -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set cells $current {}
            }
            .ends {
                set current ""
            }
            x* {
                if {$current ne ""} {
                    dict lappend cells $current $words
                }
            }
        }
    }
    return $cells
}

# The cell an instance line calls: the last word before the first parameter or comment
proc ::cpu::called {words} {
    set called ""
    foreach word [lrange $words 1 end] {
        if {[string match {$*} $word] || [string first = $word] >= 0} {
            break
        }
        set called $word
    }
    return $called
}

# Count MOS devices below a cell; an unknown cell fails
proc ::cpu::mos_count {cells top} {
    if {$top in {sg13_lv_nmos sg13_lv_pmos}} {
        return 1
    }
    if {![dict exists $cells $top]} {
        error "cpu: no subcircuit $top"
    }
    set count 0
    foreach words [dict get $cells $top] {
        set called [called $words]
        if {$called in {cap_cmim rhigh rppd rsil cparasitic}} {
            continue
        }
        incr count [mos_count $cells $called]
    }
    return $count
}

# Read the cumulative counters of each rusage report in an ngspice log
proc ::cpu::rusage_reports {text} {
    set reports {}
    set report {}
    foreach line [split $text \n] {
        if {[regexp {^Transient iterations = (\d+)} $line -> value]} {
            dict set report iterations $value
        } elseif {[regexp {^Transient timepoints = (\d+)} $line -> value]} {
            dict set report timepoints $value
        } elseif {[regexp {^Transient analysis time = ([-+.eE0-9]+)} $line -> value]} {
            dict set report seconds $value
            if {[dict size $report] != 3} {
                error "cpu: an rusage report lacks iterations or timepoints"
            }
            lappend reports $report
            set report {}
        }
    }
    return $reports
}

# Cost of the converting clocks from the start-alone run and the start-plus-clocks run.
# ngspice's counters add up over both runs, so the clocks are the second minus twice the first.
proc ::cpu::per_clock {reports clocks} {
    if {[llength $reports] != 2} {
        error "cpu: expected two rusage reports, got [llength $reports]"
    }
    if {$clocks < 1} {
        error "cpu: no clocks to share the cost"
    }
    lassign $reports first second
    set result {}
    foreach name {iterations timepoints seconds} {
        set value [expr {[dict get $second $name] - 2.0 * [dict get $first $name]}]
        if {$value <= 0} {
            error "cpu: the converting clocks cost no $name"
        }
        dict set result $name $value
    }
    return [dict create \
        timepoints_per_clock [expr {[dict get $result timepoints] / $clocks}] \
        iterations_per_timepoint [expr {[dict get $result iterations] / [dict get $result timepoints]}] \
        seconds_per_clock [expr {[dict get $result seconds] / $clocks}]]
}

# Run the timing deck at tt and print the table
proc ::cpu::main {root} {
    set cells [subcircuits [join [lmap path [glob [file join $root spice *.sp]] {measure::read_text $path netlist}] \n]]
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {[file readable $kit]} {
        set cells [dict merge [subcircuits [measure::read_text $kit netlist]] $cells]
    }
    puts "running the timing deck at tt"
    cd $root
    exec signoff sim benches/cpu.toml cpu --corner tt >@ stdout 2>@ stderr
    set log [measure::read_text [file join $root build signoff cpu.sim.cpu spec cpu tt run.log] log]
    if {![regexp {cpu_clocks = (\d+)} $log -> clocks]} {
        error "cpu: the timing deck printed no clock count"
    }
    set cost [per_clock [rusage_reports $log] $clocks]
    puts [format "mos = %d" [mos_count $cells palisade]]
    foreach block {phase_gen flash dac_select injection integrator1 integrator2 bias divider} {
        puts [format "mos_%s = %d" $block [mos_count $cells $block]]
    }
    puts [format "timepoints_per_clock = %.0f" [dict get $cost timepoints_per_clock]]
    puts [format "iterations_per_timepoint = %.2f" [dict get $cost iterations_per_timepoint]]
    puts [format "cpu_seconds_per_clock = %.2f" [dict get $cost seconds_per_clock]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::cpu::main [file normalize [file join [file dirname [info script]] ..]]
}
