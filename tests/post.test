# Bench figure tests
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts post.tcl]
source [file join $here cases loop_records.tcl]

set scratch [makeDirectory post_scratch]
set ::env(SIGNOFF_DIR) $scratch

# Write a run table: a 3.2 MHz clock, EN at 0.2 us, and columns from a procedure of time
proc write_run {name columns count generator} {
    set period 312.5e-9
    set lines [list "time v(clk) v(en) [join $columns { }]"]
    for {set step 0} {$step < $count * 64} {incr step} {
        set time [expr {$step * $period / 64.0}]
        set phase [expr {fmod($time, $period) / $period}]
        set clock [expr {$phase < 0.5 ? 1.2 : 0.0}]
        set enable [expr {$time < 0.2e-6 ? 0.0 : 1.2}]
        lappend lines "$time $clock $enable [{*}$generator $time]"
    }
    set channel [open [file join $::scratch $name.txt] w]
    puts $channel [join $lines \n]
    close $channel
}

proc dc_columns {ones time} {
    return "[expr {0.4 + 0.4 * 4 / 9.0}] [expr {0.4 - 0.4 * 4 / 9.0}] $ones"
}

test dc-1 {an output on the input's own level reads no error} -body {
    write_run dc_transfer {v(inps) v(inns) dsum} 150 {dc_columns 13}
    figure_dc
} -output "error_signed_pct = 0.0000\nerror_pct = 0.0000\n"

test dc-2 {an output one level low reads 11.1% of full scale, signed} -body {
    write_run dc_transfer {v(inps) v(inns) dsum} 150 {dc_columns 12}
    figure_dc
} -output "error_signed_pct = -11.1111\nerror_pct = 11.1111\n"

test dc-3 {a record shorter than 3 us plus 128 clocks fails} -body {
    write_run dc_transfer {v(inps) v(inns) dsum} 60 {dc_columns 13}
    figure_dc
} -returnCodes error -match glob -result {*crossings*}

test dc-4 {a missing table fails} -body {
    file delete [file join $scratch dc_transfer.txt]
    figure_dc
} -returnCodes error -match glob -result {*no table*}

# Injection run: the error alternates +/-22.2 mV by cycle, capacitor A samples in even
# cycles and B in odd ones, each holding gain times its error less a droop over the hold,
# and every phase 2 draws capacitance times the change of error in a smooth pulse
proc hold_columns {gain droop capacitance time} {
    set period 312.5e-9
    set error 0.0222
    set cycle [expr {int(floor($time / $period))}]
    set within [expr {fmod($time, $period) / $period}]
    set sign [expr {$cycle % 2 ? -1.0 : 1.0}]
    set toggle [expr {$cycle % 2 ? 0.0 : 1.2}]
    set applied [expr {$sign * $error}]
    foreach parity {0 1} {
        if {$cycle % 2 == $parity} {
            set age [expr {max(0.0, $within - 0.5)}]
            set plate($parity) [expr {$gain * $applied - $droop * $age}]
        } else {
            set plate($parity) [expr {-$gain * $applied - $droop * ($within + 0.5)}]
        }
    }
    set pi [expr {acos(-1)}]
    set pulse [expr {$within > 0.55 && $within < 0.95 ? pow(sin($pi * ($within - 0.55) / 0.4), 2) : 0.0}]
    set current [expr {$pulse * $capacitance * 2.0 * $applied / (0.2 * $period)}]
    return "$toggle $plate(0) $plate(1) $applied $current"
}

set hold_names {v(pa) held_a held_b error charge_current}

test hold-1 {a capacitor that stores its error exactly and keeps it reads no error and no droop} -body {
    write_run injection_hold $hold_names 24 {hold_columns 1.0 0.0 320e-15}
    figure_hold
} -match regexp -output {holds = \d+\nerror_mv = 22\.2000\nheld_error_pct = 0\.000\ndroop_mv = 0\.0000\ndump_capacitance_ff = 320\.0[0-9]\n}

test hold-2 {a capacitor that sags by 0.3 mV a cycle reads about 0.3 mV over its hold} -body {
    write_run injection_hold $hold_names 24 {hold_columns 1.0 0.3e-3 320e-15}
    figure_hold
} -match regexp -output {droop_mv = 0\.2[0-9]{3}\n}

test hold-3 {a capacitor storing V2 against the common mode reads a held error of hundreds of percent} -body {
    write_run injection_hold $hold_names 24 {hold_columns 9.0 0.0 320e-15}
    figure_hold
} -match regexp -output {held_error_pct = 800\.000\n}

test hold-4 {half the charge per phase 2 reads half the capacitance} -body {
    write_run injection_hold $hold_names 24 {hold_columns 1.0 0.0 160e-15}
    figure_hold
} -match regexp -output {dump_capacitance_ff = 160\.0[0-9]\n}

test hold-5 {a record with no error applied fails} -body {
    write_run injection_hold $hold_names 24 {hold_columns 0.0 0.0 320e-15}
    set lines [split [string trim [read [set channel [open [file join $scratch injection_hold.txt]]]]] \n]
    close $channel
    set rows [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        lappend rows [lreplace $line 6 6 0.0]
    }
    set channel [open [file join $scratch injection_hold.txt] w]
    puts $channel [join $rows \n]
    close $channel
    figure_hold
} -returnCodes error -match glob -result {*applied error is only*}

# Tester drive ramping from 12.2 mV over 40 clocks, comparator 9 switching at switch_mv
proc ramp_columns {switch_mv neighbours time} {
    set period 312.5e-9
    set start [expr {3 * $period}]
    set rise [expr {0.5e-3 / $period}]
    set drive [expr {0.0122 + max(0.0, $time - $start) * $rise}]
    set decided [expr {floor($time / $period) * $period - $start}]
    set level [expr {0.0122 + max(0.0, $decided) * $rise}]
    set d9 [expr {$time > $period && $level > $switch_mv * 1e-3 ? 1.0 : 0.0}]
    lassign $neighbours d8 d10
    return "$drive $d8 $d9 $d10"
}

# The same ramp with every decision low until the loop is released
proc released_ramp_columns {switch_mv neighbours release time} {
    set columns [ramp_columns $switch_mv $neighbours $time]
    if {$time < $release} {
        return "[lindex $columns 0] 0.0 0.0 0.0"
    }
    return $columns
}

proc flat_columns {time} {
    return "0.0122 1.0 0.0 0.0"
}

test test_mode-1 {a switch at 25.0 mV reads within a ramp step of 2.8 mV} -body {
    write_run test_mode {drive d8 d9 d10} 44 {ramp_columns 25.0 {1.0 0.0}}
    figure_test_mode
} -match regexp -output {test_threshold_mv = 2[45]\.[0-9]{3}\ntest_error_mv = 2\.[3-9][0-9]{2}\n}

test test_mode-2 {a switch below the tap reads its distance, not a negative figure} -body {
    write_run test_mode {drive d8 d9 d10} 44 {ramp_columns 18.0 {1.0 0.0}}
    figure_test_mode
} -match regexp -output {test_threshold_mv = 1[78]\.[0-9]{3}\ntest_error_mv = [45]\.[0-9]{3}\n}

test test_mode-3 {a comparator that never switches fails} -body {
    write_run test_mode {drive d8 d9 d10} 44 {ramp_columns 99.0 {1.0 0.0}}
    figure_test_mode
} -returnCodes error -match glob -result {*never decides*}

test test_mode-4 {a neighbour on the wrong side fails} -body {
    write_run test_mode {drive d8 d9 d10} 44 {ramp_columns 25.0 {1.0 1.0}}
    figure_test_mode
} -returnCodes error -match glob -result {*stay on their sides*}

test test_mode-6 {decisions all low before the ramp, as in the release, still read the switch} -body {
    write_run test_mode {drive d8 d9 d10} 44 {released_ramp_columns 25.0 {1.0 0.0} 0.6e-6}
    figure_test_mode
} -match regexp -output {test_threshold_mv = 2[45]\.[0-9]{3}\ntest_error_mv = 2\.[3-9][0-9]{2}\n}

test test_mode-7 {a neighbour that crosses during the ramp fails} -body {
    write_run test_mode {drive d8 d9 d10} 44 {released_ramp_columns 25.0 {1.0 0.0} 3e-6}
    figure_test_mode
} -returnCodes error -match glob -result {*stay on their sides*}

test test_mode-8 {a drive that never ramps fails} -body {
    write_run test_mode {drive d8 d9 d10} 44 {flat_columns}
    figure_test_mode
} -returnCodes error -match glob -result {*does not ramp*}

test test_mode-5 {a missing column fails} -body {
    write_run test_mode {drive d8 d9} 44 {ramp_columns 25.0 {1.0}}
    figure_test_mode
} -returnCodes error -match glob -result {*no column*}

# Injection balance run: the loop released at 1 us, errors held for whole cycles around three
# levels of V2, V1 stepping V2 between them
proc balance_cycles {direct delayed leak} {
    set plan {}
    foreach step {0.0 0.15 -0.3} {
        if {$step != 0.0} {
            lappend plan [list $step 0.0]
        }
        foreach error {0.02 0.02 0.0 -0.02 0.0} {
            lappend plan [list 0.0 $error]
        }
    }
    lappend plan {0.0 0.0}
    set v2 0.0
    set previous 0.0
    set cycles {}
    for {set n 0} {$n < 5} {incr n} {
        lappend cycles [list 0.0 0.0 0.0]
    }
    foreach entry $plan {
        lassign $entry step error
        lappend cycles [list $step $v2 [expr {$v2 - $error}]]
        set v2 [expr {$v2 + $step + $direct * $error - $delayed * $previous + $leak * $v2 + 0.001}]
        set previous $error
    }
    return $cycles
}

proc balance_columns {cycles time} {
    set period 312.5e-9
    set index [expr {min(int(floor($time / $period)), [llength $cycles] - 1)}]
    set reset [expr {$time < 1e-6 ? 0.0 : 1.2}]
    lassign [lindex $cycles $index] step v2 level
    return "$reset $step $v2 $level"
}

set balance_names {v(rstb) v1d v2d hd}

test balance-1 {balanced paths read 1 and 1 and no difference} -body {
    write_run injection_balance $balance_names 23 [list balance_columns [balance_cycles 1.0 1.0 0.0]]
    figure_balance
} -match regexp -output {^inj_clocks = 15\ninj_direct = 1\.0000\ninj_delayed = 1\.0000\ninj_difference_pct = -?0\.000\ninj_imbalance_pct = 0\.000\ninj_leak = -?0\.00000\ninj_residual_mv = 0\.0000\n$}

test balance-2 {a direct path 5% weak reads -5%, a delayed one 5% weak +5.3%, each beside a leak} -body {
    write_run injection_balance $balance_names 23 [list balance_columns [balance_cycles 0.95 1.0 -0.03]]
    figure_balance
    write_run injection_balance $balance_names 23 [list balance_columns [balance_cycles 1.0 0.95 -0.03]]
    figure_balance
} -match regexp -output {inj_direct = 0\.9500\ninj_delayed = 1\.0000\ninj_difference_pct = -5\.000\ninj_imbalance_pct = 5\.000\ninj_leak = -0\.03000\n.*inj_direct = 1\.0000\ninj_delayed = 0\.9500\ninj_difference_pct = 5\.263\ninj_imbalance_pct = 5\.263\ninj_leak = -0\.03000\n}

test balance-3 {a record cut before its blocks fails} -body {
    write_run injection_balance $balance_names 6 [list balance_columns [balance_cycles 1.0 1.0 0.0]]
    figure_balance
} -returnCodes error -match glob -result {*at least 12 clocks*}

test balance-4 {a table without the Y/2 level fails} -body {
    write_run injection_balance {v(rstb) v1d v2d} 23 {apply {{time} {expr {$time < 1e-6 ? "0.0 0.0 0.0" : "1.2 0.0 0.0"}}}}
    figure_balance
} -returnCodes error -match glob -result {*no column 'hd'*}

# DAC settling run: levels -9 to +9 from clock 7, DOUT a few ns after each rising edge, the
# DAC lines a few ns later, each level gain times its ideal 4q VREF/36 plus errors(q) mV
proc dac_columns {errors gain skip time} {
    set period 312.5e-9
    set codes {}
    foreach shift {5e-9 10e-9} {
        set clock [expr {int(floor(($time - $shift) / $period))}]
        set code [expr {min(9, max(-9, $clock - 16))}]
        if {$code == $skip} {
            set code [expr {$skip - 1}]
        }
        lappend codes $code
    }
    lassign $codes decided applied
    set error [expr {[dict exists $errors $applied] ? [dict get $errors $applied] : 0.0}]
    set dac [expr {$gain * 4.0 * $applied * 0.8 / 36.0 + 1e-3 * $error}]
    return "[expr {$decided + 9}] $dac 0.8"
}

set dac_names {dsum dac v(vref)}
set dac_errors [dict create 3 0.45 -3 -0.45]

test dac_settle-1 {ideal levels read no error} -body {
    write_run dac_settle $dac_names 27 {dac_columns {} 1.0 99}
    figure_dac_settle 7
} -match regexp -output {dac_err_p3_mv = -?0\.0000\n.*dac_error_max = 0\.000e\+00\n}

test dac_settle-2 {0.45 mV at +3 and -0.45 mV at -3 read at those levels, 0.436 mV after the gain} -body {
    write_run dac_settle $dac_names 27 [list dac_columns $dac_errors 1.0 99]
    figure_dac_settle 7
} -match regexp -output {dac_err_m3_mv = -0\.4500\n.*dac_err_p3_mv = 0\.4500\n.*dac_error_max_mv = 0\.4358\ndac_error_max = 5\.447e-04\n}

test dac_settle-3 {the same error with its sign swapped reads swapped} -body {
    write_run dac_settle $dac_names 27 [list dac_columns [dict create 3 -0.45 -3 0.45] 1.0 99]
    figure_dac_settle 7
} -match regexp -output {dac_err_m3_mv = 0\.4500\n.*dac_err_p3_mv = -0\.4500\n.*dac_error_max = 5\.447e-04\n}

test dac_settle-4 {a gain error of 1% alone reads as gain, not as a level error} -body {
    write_run dac_settle $dac_names 27 {dac_columns {} 1.01 99}
    figure_dac_settle 7
} -match regexp -output {dac_gain_error_pct = 1\.0000\n.*dac_error_max_mv = 0\.0000\ndac_error_max = [0-9.]+e[-+][0-9]+\n}

test dac_settle-5 {a level that the flash never reaches fails} -body {
    write_run dac_settle $dac_names 27 {dac_columns {} 1.0 5}
    figure_dac_settle 7
} -returnCodes error -match glob -result {*levels 5 never reached*}

test dac_settle-6 {a record that stops before the last level fails} -body {
    write_run dac_settle $dac_names 20 {dac_columns {} 1.0 99}
    figure_dac_settle 7
} -returnCodes error -match glob -result {*19 levels need 19*}

# Spectrum run from an ideal loop record with a per-level DAC error, one clock per falling edge
proc sndr_columns {record time} {
    set period 312.5e-9
    set n [expr {max(0, int(floor(($time - 0.25 * $period) / $period)))}]
    set x [lindex [dict get $record x] $n]
    set y [lindex [dict get $record y] $n]
    return "[expr {0.4 + 0.4 * $x}] [expr {0.4 - 0.4 * $x}] [expr {9.0 * $y + 9.0}] [lindex [dict get $record v1] $n]"
}

set sndr_record [loop_records::with_dac_error [loop_records::run 512 [expr {pow(10, -4 / 20.0)}] 4] \
    [dict create 3 0.45 4 0.45 -3 -0.45 -4 -0.45]]

test sndr-1 {a record with 0.45 mV at levels +/-3 and +/-4 prints its spectrum and that residual} -body {
    write_run tran_sndr {v(inps) v(inns) dsum v1d} 273 [list sndr_columns $sndr_record]
    figure_sndr 16 256 2
} -match regexp -output {sndr_db = (8[0-9]|9[0-9])\.[0-9]{2}\ninput_gain_error_pct = -?0\.000\ndac_residual_mv = 0\.3[5-9][0-9]{2}\ndac_residual_level = -?[34]\n}

test sndr-2 {a record without V1 fails} -body {
    write_run tran_sndr {v(inps) v(inns) dsum} 273 {dc_columns 13}
    figure_sndr 16 256 2
} -returnCodes error -match glob -result {*no column 'v1d'*}

removeDirectory post_scratch
cleanupTests
