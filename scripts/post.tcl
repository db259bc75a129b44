# Figures of the whole-modulator benches
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Read the table a deck wrote into its run folder
proc load_run {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "post: SIGNOFF_DIR is not set"
    }
    return [measure::read_table [file join $::env(SIGNOFF_DIR) $name.txt]]
}

# Find the falling clock edges, where phase 1 ends and DOUT is read
proc falling_edges {table from count} {
    set times [measure::column $table time]
    set clock [measure::column $table v(clk)]
    set high [tcl::mathfunc::max {*}$clock]
    return [measure::crossing $times $clock [expr {$high / 2.0}] fall $from $count]
}

# Find the time at which EN rises
proc enable_time {table} {
    set times [measure::column $table time]
    set enable [measure::column $table v(en)]
    set high [tcl::mathfunc::max {*}$enable]
    return [lindex [measure::crossing $times $enable [expr {$high / 2.0}] rise] 0]
}

# Read the quantizer level Y at each edge
proc levels_at {table edges} {
    set sums [measure::sample_at [measure::column $table time] [measure::column $table dsum] $edges]
    return [measure::decimate_levels $sums]
}

# Read the differential input in full-scale units at each edge
proc input_at {table edges} {
    set times [measure::column $table time]
    set positive [measure::sample_at $times [measure::column $table v(inps)] $edges]
    set negative [measure::sample_at $times [measure::column $table v(inns)] $edges]
    set result {}
    foreach p $positive n $negative {
        lappend result [expr {($p - $n) / 0.8}]
    }
    return $result
}

proc mean {values} {
    if {[llength $values] == 0} {
        error "post: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Spectrum of a coherent tone after skip clocks
proc figure_sndr {skip count bin} {
    set table [load_run tran_sndr]
    set edges [lrange [falling_edges $table 0 [expr {$skip + $count}]] $skip end]
    set sndr [measure::sndr [levels_at $table $edges] $bin [expr {$count / 32}]]
    puts [format "sndr_db = %.2f" $sndr]
}

# Mean output over 128 clocks after the start-up
proc figure_dc {} {
    set table [load_run dc_transfer]
    set edges [falling_edges $table [expr {[enable_time $table] + 3e-6}] 128]
    set error [expr {100.0 * ([mean [levels_at $table $edges]] - [mean [input_at $table $edges]])}]
    puts [format "error_signed_pct = %.4f" $error]
    puts [format "error_pct = %.4f" [expr {abs($error)}]]
}

# Wake-up time from the loop equations replayed on the run's own output
proc figure_wakeup {} {
    set table [load_run wakeup]
    set start [enable_time $table]
    set edges [falling_edges $table $start 0]
    set times [measure::column $table time]
    set records [list [input_at $table $edges] [levels_at $table $edges]]
    foreach name {v1d v2d cm1 cm2} {
        lappend records [measure::sample_at $times [measure::column $table $name] $edges]
    }
    set woken [measure::replay_wakeup {*}$records 0.01 0.002 0.01]

    # The update of clock woken is complete at the next rising edge
    set clock [measure::column $table v(clk)]
    set high [tcl::mathfunc::max {*}$clock]
    set done [measure::crossing $times $clock [expr {$high / 2.0}] rise [lindex $edges $woken]]
    puts [format "wake_clock = %d" $woken]
    puts [format "t_wake_us = %.4f" [expr {($done - $start) * 1e6}]]
    puts [format "cm1_v = %.4f" [lindex $records 4 end]]
    puts [format "cm2_v = %.4f" [lindex $records 5 end]]
}

# Droop of the held injection charge, as a change of V2 in volts. A capacitor holds from
# the end of its sampling phase 1 (toggle high for A, low for B) to the next falling edge.
proc figure_hold {} {
    set table [load_run injection_hold]
    set times [measure::column $table time]
    set edges [falling_edges $table 3e-6 0]
    if {[llength $edges] < 4} {
        error "post: only [llength $edges] clocks after the release"
    }
    set toggle [measure::sample_at $times [measure::column $table v(pa)] $edges]
    set high [tcl::mathfunc::max {*}$toggle]
    set plates [dict create a [measure::column $table plate_a] b [measure::column $table plate_b]]
    set worst 0.0
    set holds 0
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] level [lrange $toggle 0 end-1] {
        set holder [expr {$level > $high / 2.0 ? "a" : "b"}]
        lassign [measure::sample_at $times [dict get $plates $holder] [list [expr {$start + 20e-9}] [expr {$stop - 3e-9}]]] before after
        set worst [expr {max($worst, abs($after - $before))}]
        incr holds
    }
    puts [format "holds = %d" $holds]
    puts [format "droop_mv = %.4f" [expr {1e3 * $worst}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set figure [lindex $argv 0]
    switch -- $figure {
        sndr {figure_sndr {*}[lrange $argv 1 end]}
        dc {figure_dc}
        wakeup {figure_wakeup}
        hold {figure_hold}
        test_mode {figure_test_mode}
        default {
            puts stderr "post: unknown figure '$figure'"
            exit 2
        }
    }
}
