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

# Spectrum of a coherent tone after skip clocks, and the first integrator's per-level
# residual replayed from the same record
proc figure_sndr {skip count bin} {
    set table [load_run tran_sndr]
    set edges [lrange [falling_edges $table 0 [expr {$skip + $count}]] $skip end]
    set levels [levels_at $table $edges]
    set sndr [measure::sndr $levels $bin [expr {$count / 32}]]
    puts [format "sndr_db = %.2f" $sndr]

    set v1 [measure::sample_at [measure::column $table time] [measure::column $table v1d] $edges]
    set replay [measure::replay_levels [input_at $table $edges] $levels $v1]
    set worst_level ""
    dict for {level residual} [dict get $replay dac_mv] {
        if {$worst_level eq "" || abs($residual) > abs([dict get $replay dac_mv $worst_level])} {
            set worst_level $level
        }
    }
    puts [format "input_gain_error_pct = %.3f" [expr {100.0 * [dict get $replay input_gain]}]]
    puts [format "dac_residual_mv = %.4f" [expr {abs([dict get $replay dac_mv $worst_level])}]]
    puts [format "dac_residual_level = %d" $worst_level]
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

# Delayed injection capacitors: the value each one stores against the error applied, its
# change while it holds, and the charge drawn from the virtual ground in each phase 2. A
# capacitor samples in phase 1 (toggle high for A, low for B), holds until the next falling
# edge and is dumped in the phase 2 after it, together with the direct capacitor. The held
# value is read 60 ns after the falling edge, once phase 2 has parked the tap plate at every
# corner (the non-overlap reaches 19 ns at ss_cold), so the park's own step is not droop.
proc figure_hold {} {
    set table [load_run injection_hold]
    set times [measure::column $table time]
    set clock [measure::column $table v(clk)]
    set high [tcl::mathfunc::max {*}$clock]
    set falls [measure::crossing $times $clock [expr {$high / 2.0}] fall 3e-6 0]
    set rises [measure::crossing $times $clock [expr {$high / 2.0}] rise [lindex $falls 0] 0]
    if {[llength $falls] < 5 || [llength $rises] < 4} {
        error "post: only [llength $falls] clocks after the release"
    }
    set toggle [measure::sample_at $times [measure::column $table v(pa)] [lmap fall $falls {expr {$fall - 3e-9}}]]
    set applied [measure::sample_at $times [measure::column $table error] [lmap fall $falls {expr {$fall - 3e-9}}]]
    set plates [dict create a [measure::column $table held_a] b [measure::column $table held_b]]
    set current [measure::column $table charge_current]

    set droop 0.0
    set held_error 0.0
    set holds 0
    set charges {}
    foreach start [lrange $falls 0 end-1] stop [lrange $falls 1 end] level [lrange $toggle 0 end-1] error [lrange $applied 0 end-1] {
        set holder [expr {$level > $high / 2.0 ? "a" : "b"}]
        lassign [measure::sample_at $times [dict get $plates $holder] [list [expr {$start + 60e-9}] [expr {$stop - 3e-9}]]] before after
        if {abs($error) < 1e-3} {
            error "post: the applied error is only [format %.3g $error] V"
        }
        set droop [expr {max($droop, abs($after - $before))}]
        set held_error [expr {max($held_error, abs($before - $error) / abs($error))}]
        incr holds
    }

    # Charge of each phase 2 against the change of error it must carry, C (e[n] - e[n-1])
    set worst_capacitance ""
    foreach fall [lrange $falls 1 end-1] rise [lrange $rises 1 end] now [lrange $applied 1 end] before [lrange $applied 0 end-1] {
        if {$rise eq "" || $now eq ""} {
            break
        }
        set charge [expr {[measure::window_mean $times $current $fall [expr {$rise + 3e-9}]] * ($rise + 3e-9 - $fall)}]
        set capacitance [expr {$charge / ($now - $before)}]
        if {$worst_capacitance eq "" || abs($capacitance - 320e-15) > abs($worst_capacitance - 320e-15)} {
            set worst_capacitance $capacitance
        }
    }
    puts [format "holds = %d" $holds]
    puts [format "error_mv = %.4f" [expr {1e3 * abs([lindex $applied 0])}]]
    puts [format "held_error_pct = %.3f" [expr {100.0 * $held_error}]]
    puts [format "droop_mv = %.4f" [expr {1e3 * $droop}]]
    puts [format "dump_capacitance_ff = %.2f" [expr {1e15 * $worst_capacitance}]]
}

# Threshold of comparator 9 seen through the test pins, from a slow rising ramp of the
# tester drive. Each decision is taken at a rising edge and read at the next falling one.
proc figure_test_mode {} {
    set table [load_run test_mode]
    set times [measure::column $table time]
    set clock [measure::column $table v(clk)]
    set high [tcl::mathfunc::max {*}$clock]
    set rises [measure::crossing $times $clock [expr {$high / 2.0}] rise -Inf 0]
    set falls [measure::crossing $times $clock [expr {$high / 2.0}] fall [lindex $rises 0] 0]
    set count [expr {min([llength $rises], [llength $falls])}]
    if {$count < 8} {
        error "post: test_mode needs at least 8 decisions, got $count"
    }
    set rises [lrange $rises 0 $count-1]
    set falls [lrange $falls 0 $count-1]
    set drive [measure::sample_at $times [measure::column $table drive] $rises]
    foreach name {d8 d9 d10} {
        set decided($name) {}
        foreach value [measure::sample_at $times [measure::column $table $name] $falls] {
            lappend decided($name) [expr {$value > 0.5}]
        }
    }

    # Judge the decisions from the last clock before the drive starts to ramp.
    # Before that the loop may still be held in its release, with every DOUT low.
    set start -1
    foreach value $drive {
        if {abs($value - [lindex $drive 0]) > 1e-5} {
            break
        }
        incr start
    }
    if {$start >= $count - 1} {
        error "post: the test drive does not ramp"
    }
    foreach name {d8 d9 d10} {
        set decided($name) [lrange $decided($name) $start end]
    }
    set drive [lrange $drive $start end]

    # The decision must rise once and stay high
    set first [lsearch -exact $decided(d9) 1]
    if {$first < 1} {
        error "post: comparator 9 never decides low then high over the ramp"
    }
    if {[lsearch -exact [lrange $decided(d9) $first end] 0] >= 0} {
        error "post: comparator 9 falls back after its first high decision"
    }

    # The neighbours keep their sides over the whole ramp
    if {[lsearch -exact $decided(d8) 0] >= 0 || [lsearch -exact $decided(d10) 1] >= 0} {
        error "post: comparators 8 and 10 do not stay on their sides of the ramp"
    }

    set threshold [expr {0.5 * ([lindex $drive $first-1] + [lindex $drive $first])}]
    set tap [expr {0.8 / 36.0}]
    puts [format "test_threshold_mv = %.3f" [expr {1e3 * $threshold}]]
    puts [format "test_error_mv = %.3f" [expr {1e3 * abs($threshold - $tap)}]]
}

# Direct and delayed injection paths apart, from a run that holds the error's sign for whole
# cycles at three levels of V2. V2, the Y/2 level and V1 are read at each falling edge, where
# phase 1 ends; clocks whose V1 steps V2 to the next level are left out of the fit.
proc figure_balance {} {
    set table [load_run injection_balance]
    set times [measure::column $table time]
    set clock [measure::column $table v(clk)]
    set high [tcl::mathfunc::max {*}$clock]
    set reset [measure::column $table v(rstb)]
    set release [lindex [measure::crossing $times $reset [expr {$high / 2.0}] rise] 0]
    set falls [measure::crossing $times $clock [expr {$high / 2.0}] fall [expr {$release + 312.5e-9}] 0]
    if {[llength $falls] < 12} {
        error "post: injection balance needs at least 12 clocks after the release, got [llength $falls]"
    }
    set v2 [measure::sample_at $times [measure::column $table v2d] $falls]
    set level [measure::sample_at $times [measure::column $table hd] $falls]
    set v1 [measure::sample_at $times [measure::column $table v1d] $falls]

    set errors {}
    set updates {}
    set used {}
    foreach now [lrange $v2 0 end-1] next [lrange $v2 1 end] half [lrange $level 0 end-1] step [lrange $v1 0 end-1] {
        lappend errors [expr {$now - $half}]
        lappend updates [expr {$next - $now - $step}]
        lappend used [expr {abs($step) < 0.01}]
    }
    set fit [measure::injection_coefficients $errors [lrange $v2 0 end-1] $updates $used]
    set direct [dict get $fit direct]
    set delayed [dict get $fit delayed]
    puts [format "inj_clocks = %d" [dict get $fit clocks]]
    puts [format "inj_direct = %.4f" $direct]
    puts [format "inj_delayed = %.4f" $delayed]
    puts [format "inj_difference_pct = %.3f" [expr {100.0 * ($direct - $delayed) / $delayed}]]
    puts [format "inj_imbalance_pct = %.3f" [expr {100.0 * abs($direct - $delayed) / abs($delayed)}]]
    puts [format "inj_leak = %.5f" [dict get $fit leak]]
    puts [format "inj_residual_mv = %.4f" [expr {1e3 * [dict get $fit residual]}]]
}

# DAC level at the end of each phase 2, against its ideal 4q VREF/36, from first_clock on.
# Each phase 2 ends at a rising clock edge; the level is read 0.5 ns before it, ahead of the
# edge's own kicks, and its code from DOUT at the falling edge before. Where a level occurs
# more than once, the occurrence farthest from the fitted line is kept.
proc figure_dac_settle {first_clock} {
    set table [load_run dac_settle]
    set times [measure::column $table time]
    set clock [measure::column $table v(clk)]
    set high [tcl::mathfunc::max {*}$clock]
    set rises [measure::crossing $times $clock [expr {$high / 2.0}] rise -Inf 0]
    set rises [lrange $rises $first_clock end]
    if {[llength $rises] < 19} {
        error "post: only [llength $rises] clocks from clock $first_clock, 19 levels need 19"
    }
    set period [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]

    set codes {}
    foreach level [measure::decimate_levels [measure::sample_at $times [measure::column $table dsum] \
            [lmap rise $rises {expr {$rise - $period / 2.0}}]]] {
        lappend codes [expr {round(9.0 * $level)}]
    }
    set ends [lmap rise $rises {expr {$rise - 0.5e-9}}]
    set dac [measure::sample_at $times [measure::column $table dac] $ends]
    set vref [measure::sample_at $times [measure::column $table v(vref)] $ends]
    set errors {}
    foreach code $codes value $dac reference $vref {
        lappend errors [expr {1e3 * ($value - 4.0 * $code * $reference / 36.0)}]
    }

    # Take the best gain and offset out over every occurrence
    lassign [measure::line_fit $codes $errors] offset slope
    foreach code $codes error $errors {
        set residual [expr {$error - $offset - $slope * $code}]
        if {![info exists kept($code)] || abs($residual) > abs([lindex $kept($code) 1])} {
            set kept($code) [list $error $residual]
        }
    }
    set missing {}
    for {set code -9} {$code <= 9} {incr code} {
        if {![info exists kept($code)]} {
            lappend missing $code
        }
    }
    if {[llength $missing] > 0} {
        error "post: levels [join $missing {, }] never reached the DAC"
    }

    set worst 0
    for {set code -9} {$code <= 9} {incr code} {
        set name [expr {$code < 0 ? "m[expr {-$code}]" : "p$code"}]
        puts [format "dac_err_%s_mv = %.4f" $name [lindex $kept($code) 0]]
        if {abs([lindex $kept($code) 1]) > abs([lindex $kept($worst) 1])} {
            set worst $code
        }
    }
    puts [format "dac_offset_mv = %.4f" $offset]
    puts [format "dac_gain_error_pct = %.4f" [expr {100.0 * $slope / (4e3 * 0.8 / 36.0)}]]
    puts [format "dac_worst_level = %d" $worst]
    puts [format "dac_error_max_mv = %.4f" [expr {abs([lindex $kept($worst) 1])}]]
    puts [format "dac_error_max = %.3e" [expr {abs([lindex $kept($worst) 1]) / 800.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set figure [lindex $argv 0]
    switch -- $figure {
        sndr {figure_sndr {*}[lrange $argv 1 end]}
        dc {figure_dc}
        wakeup {figure_wakeup}
        hold {figure_hold}
        balance {figure_balance}
        test_mode {figure_test_mode}
        dac_settle {figure_dac_settle {*}[lrange $argv 1 end]}
        default {
            puts stderr "post: unknown figure '$figure'"
            exit 2
        }
    }
}
