# Bench figure tests
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts post.tcl]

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

proc hold_columns {droop time} {
    set period 312.5e-9
    set cycle [expr {int(floor($time / $period))}]
    set toggle [expr {$cycle % 2 ? 0.0 : 1.2}]
    set within [expr {fmod($time + $period / 2.0, $period) / $period}]
    set level [expr {0.01 - $droop * $within}]
    return "$toggle $level $level"
}

test hold-1 {a plate that sags by 0.3 mV a cycle reads about 0.3 mV} -body {
    write_run injection_hold {v(pa) plate_a plate_b} 24 {hold_columns 0.3e-3}
    figure_hold
} -match regexp -output {holds = \d+\ndroop_mv = 0\.2[0-9]{3}\n}

test hold-2 {a plate that holds reads no droop} -body {
    write_run injection_hold {v(pa) plate_a plate_b} 24 {hold_columns 0.0}
    figure_hold
} -match regexp -output {holds = \d+\ndroop_mv = 0\.0000\n}

removeDirectory post_scratch
cleanupTests
