# Waveform measurement tests
package require tcltest
namespace import ::tcltest::*
configure -verbose {start pass error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
source [file join $here cases loop_records.tcl]

set scratch [makeDirectory measure_scratch]

# Tables
test read_table-1 {reads names and rows} -body {
    set path [makeFile "time v(a) v(b)\n0 1 2\n1e-9 3 4.5\n" table1.txt $scratch]
    set table [measure::read_table $path]
    list [dict get $table names] [measure::column $table v(b)]
} -result {{time v(a) v(b)} {2 4.5}}

test read_table-2 {a missing file fails} -body {
    measure::read_table [file join $scratch nothing_here.txt]
} -returnCodes error -match glob -result {*no table*}

test read_table-3 {a short row fails} -body {
    measure::read_table [makeFile "time v(a)\n0 1\n1e-9\n" table3.txt $scratch]
} -returnCodes error -match glob -result {*line 3 has 1 fields*}

test read_table-4 {a garbled number fails} -body {
    measure::read_table [makeFile "time v(a)\n0 1\n1e-9 nan?\n" table4.txt $scratch]
} -returnCodes error -match glob -result {*non-number*}

test read_table-5 {a table without header fails} -body {
    measure::read_table [makeFile "0 1\n1 2\n" table5.txt $scratch]
} -returnCodes error -match glob -result {*no header*}

test column-1 {an unknown column fails} -body {
    measure::column [dict create names {time a} rows {{0 1}}] b
} -returnCodes error -match glob -result {*no column*}

# Sampling and crossings
test sample_at-1 {interpolates between points, in any order of request} -body {
    measure::sample_at {0 1 2} {0 10 30} {1.5 0.25 2}
} -result {20.0 2.5 30}

test sample_at-2 {a time outside the record fails} -body {
    measure::sample_at {0 1 2} {0 10 30} {2.5}
} -returnCodes error -match glob -result {*outside*}

test crossing-1 {finds a rising crossing at its interpolated time} -body {
    measure::crossing {0 1 2 3 4} {0 1 0 1 0} 0.25 rise
} -result 0.25

test crossing-2 {the falling edge is a different crossing} -body {
    measure::crossing {0 1 2 3 4} {0 1 0 1 0} 0.25 fall
} -result 1.75

test crossing-3 {counts crossings after a start time} -body {
    measure::crossing {0 1 2 3 4} {0 1 0 1 0} 0.5 rise 1.0 1
} -result 2.5

test crossing-4 {no crossing fails} -body {
    measure::crossing {0 1 2} {0 0.1 0.2} 0.5 rise
} -returnCodes error -match glob -result {*only 0 rise*}

test crossing-5 {a wrong edge name fails} -body {
    measure::crossing {0 1 2} {0 1 2} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

# Means
test window_mean-1 {the mean of a ramp over its whole length} -body {
    format %.6f [measure::window_mean {0 0.5 1} {0 0.5 1} 0 1]
} -result 0.500000

test window_mean-2 {the mean of a ramp over its first half} -body {
    format %.6f [measure::window_mean {0 1} {0 1} 0 0.5]
} -result 0.250000

test window_mean-3 {a window between samples of a step} -body {
    format %.4f [measure::window_mean {0 1 1.000001 3} {0 0 2 2} 0.5 2.5]
} -result 1.5000

test window_mean-4 {a reversed window fails} -body {
    measure::window_mean {0 1} {0 1} 0.8 0.2
} -returnCodes error -match glob -result {*empty*}

test window_mean-5 {a window beyond the record fails} -body {
    measure::window_mean {0 1} {0 1} 0.5 2
} -returnCodes error -match glob -result {*outside*}

# Worst values
test worst-1 {picks the largest magnitude with its sign} -body {
    list [measure::worst {1 -3 2}] [measure::worst {-3 1 2}] [measure::worst {2 -1}] [measure::worst {-1 2}]
} -result {-3 -3 2 2}

test worst-2 {an empty list fails} -body {
    measure::worst {}
} -returnCodes error -match glob -result {*nothing*}

test worst-3 {a non-number fails} -body {
    measure::worst {1 x 2}
} -returnCodes error -match glob -result {*non-number*}

# Spectra
proc two_tones {count bin1 amplitude1 bin2 amplitude2} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$amplitude1 * sin(2 * $pi * $bin1 * $n / $count + 0.3)
                               + $amplitude2 * sin(2 * $pi * $bin2 * $n / $count + 1.1)}]
    }
    return $samples
}

test sndr-1 {a tone 60 dB above a second in-band tone} -body {
    format %.2f [measure::sndr [two_tones 256 3 0.5 6 0.0005] 3 8]
} -result 60.00

test sndr-2 {a second tone twice as large reads 6 dB lower} -body {
    format %.2f [measure::sndr [two_tones 256 3 0.5 6 0.001] 3 8]
} -result 53.98

test sndr-3 {a second tone above the band does not count} -body {
    set samples [two_tones 256 3 0.5 6 0.0005]
    set spur [two_tones 256 20 0.1 21 0.0]
    set sum {}
    foreach a $samples b $spur {
        lappend sum [expr {$a + $b}]
    }
    format %.2f [measure::sndr $sum 3 8]
} -result 60.00

test sndr-4 {a record that is not a power of two fails} -body {
    measure::sndr [two_tones 200 3 0.5 5 0.001] 3 8
} -returnCodes error -match glob -result {*power-of-two*}

test sndr-5 {a tone outside the band fails} -body {
    measure::sndr [two_tones 256 3 0.5 6 0.001] 8 8
} -returnCodes error -match glob -result {*inside band*}

test sndr-6 {a garbled sample fails} -body {
    measure::sndr [lreplace [two_tones 256 3 0.5 5 0.001] 7 7 oops] 3 8
} -returnCodes error -match glob -result {*not a number*}

test sndr-7 {the ideal loop equations give a third-order spectrum} -body {
    set record [loop_records::run 4096 [expr {pow(10, -4 / 20.0)}] 43]
    set sqnr [measure::sndr [dict get $record y] 43 128]
    expr {$sqnr > 80 && $sqnr < 95}
} -result 1

test sndr-8 {a -66 dBc third harmonic of a 25 kHz tone reads in the 256-clock band} -body {
    set record [loop_records::run 256 [expr {pow(10, -4 / 20.0)}] 2 -66]
    set sndr [measure::sndr [dict get $record y] 2 8]
    expr {$sndr > 64.0 && $sndr < 66.5 ? "in" : $sndr}
} -result in

test sndr-9 {the ideal loop alone reads above 80 dB with its tone in bin 2} -body {
    set record [loop_records::run 256 [expr {pow(10, -4 / 20.0)}] 2]
    set sndr [measure::sndr [dict get $record y] 2 8]
    expr {$sndr > 80.0 ? "clean" : $sndr}
} -result clean

test sndr-10 {with the tone in bin 3 the same harmonic falls out of the band and reads 8 dB low} -body {
    set record [loop_records::run 256 [expr {pow(10, -4 / 20.0)}] 3 -66]
    set sndr [measure::sndr [dict get $record y] 3 8]
    expr {$sndr > 72.0 && $sndr < 75.0 ? "low" : $sndr}
} -result low

test sndr-11 {a tone in bin 1 fails} -body {
    measure::sndr [two_tones 256 1 0.5 6 0.001] 1 8
} -returnCodes error -match glob -result {*inside band*}

# Quantizer levels
test levels-1 {thermometer sums become levels} -body {
    measure::decimate_levels {0 9 18 13.1}
} -result {-1.0 0.0 1.0 0.4444444444444444}

test levels-2 {a sum between counts fails} -body {
    measure::decimate_levels {9.5}
} -returnCodes error -match glob -result {*whole count*}

test levels-3 {a sum beyond 18 fails} -body {
    measure::decimate_levels {19}
} -returnCodes error -match glob -result {*whole count*}

# Wake-up replay
test replay-1 {an exponential settling within one clock wakes one clock after release} -body {
    set record [loop_records::wake 64 0.3 10 {error 0.25 tau 0.15}]
    measure::replay_wakeup {*}[loop_records::lists $record] 0.01 0.002 0.01
} -result 11

test replay-2 {a slower settling wakes later} -body {
    set record [loop_records::wake 64 0.3 10 {error 0.25 tau 1.2}]
    measure::replay_wakeup {*}[loop_records::lists $record] 0.01 0.002 0.01
} -result 13

test replay-3 {a 2% integrator gain error never settles} -body {
    set record [loop_records::wake 64 0.3 10 {gain 1.02}]
    measure::replay_wakeup {*}[loop_records::lists $record] 0.01 0.002 0.01
} -returnCodes error -match glob -result {*never follows*}

test replay-4 {a swapped output polarity never settles} -body {
    set record [loop_records::wake 64 0.3 10 {}]
    set lists [loop_records::lists $record]
    set swapped {}
    foreach level [lindex $lists 1] {
        lappend swapped [expr {-$level}]
    }
    measure::replay_wakeup {*}[lreplace $lists 1 1 $swapped] 0.01 0.002 0.01
} -returnCodes error -match glob -result {*never follows*}

test replay-5 {a truncated record fails} -body {
    set record [loop_records::wake 64 0.3 10 {}]
    set lists [loop_records::lists $record]
    measure::replay_wakeup {*}[lreplace $lists 3 3 [lrange [lindex $lists 3] 0 40]] 0.01 0.002 0.01
} -returnCodes error -match glob -result {*equal records*}

test replay-6 {a common mode still moving holds the wake-up back} -body {
    set record [loop_records::wake 64 0.3 10 {cm_tau 4}]
    measure::replay_wakeup {*}[loop_records::lists $record] 0.01 0.002 0.01
} -result 13

test replay-7 {an input 2 mV off a DAC level wakes at the same clock} -body {
    set level [expr {4 / 9.0}]
    set on [loop_records::wake 64 $level 10 {error 0.25 tau 0.15 constant 1}]
    set off [loop_records::wake 64 [expr {$level + 0.002 / 0.8}] 10 {error 0.25 tau 0.15 constant 1}]
    list [measure::replay_wakeup {*}[loop_records::lists $on] 0.01 0.002 0.01] \
         [measure::replay_wakeup {*}[loop_records::lists $off] 0.01 0.002 0.01]
} -result {11 11}

test replay-8 {a record of 8 clocks fails and names its length} -body {
    set record [loop_records::wake 8 0.3 2 {}]
    measure::replay_wakeup {*}[loop_records::lists $record] 0.01 0.002 0.01
} -returnCodes error -result {measure: replay needs at least 12 clocks, got 8}

test replay-9 {constant update offsets of the awake loop leave the wake-up where it was} -body {
    set clean [loop_records::wake 64 0.3 10 {error 0.25 tau 0.15}]
    set offset [loop_records::wake 64 0.3 10 {error 0.25 tau 0.15 offset 0.0025}]
    list [measure::replay_wakeup {*}[loop_records::lists $clean] 0.01 0.002 0.01] \
         [measure::replay_wakeup {*}[loop_records::lists $offset] 0.01 0.002 0.01]
} -result {11 11}

test replay-10 {a settling over several clocks wakes later still} -body {
    set record [loop_records::wake 64 0.3 10 {error 0.25 tau 2.5}]
    measure::replay_wakeup {*}[loop_records::lists $record] 0.01 0.002 0.01
} -result 16

# Least squares and the injection fit
test least_squares-1 {recovers an exact line through three points} -body {
    lmap value [measure::least_squares {{1 0} {1 1} {1 2}} {1 3 5}] {format %.6f $value}
} -result {1.000000 2.000000}

test least_squares-2 {columns that repeat each other fail} -body {
    measure::least_squares {{1 2} {2 4} {3 6}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}

test least_squares-3 {a value short of the rows fails} -body {
    measure::least_squares {{1 0} {0 1}} {1}
} -returnCodes error -match glob -result {*one value a row*}

test least_squares-4 {a garbled entry fails} -body {
    measure::least_squares {{1 0} {0 x} {1 1}} {1 2 3}
} -returnCodes error -match glob -result {*not a number*}

# Updates of a loop with the given paths and leak, holding e at +20, 0 and -20 mV around
# each of the given levels of V2
proc injection_record {direct delayed leak bases} {
    set errors {0.0}
    set levels {0.0}
    set used {0}
    set v2 0.0
    foreach base $bases {
        lappend errors 0.0
        lappend levels $v2
        lappend used 0
        set v2 $base
        foreach error {0.02 0.02 0.0 -0.02 0.0} {
            lappend errors $error
            lappend levels $v2
            lappend used 1
        }
    }
    set updates {}
    set previous 0.0
    foreach error $errors level $levels {
        lappend updates [expr {0.001 + $leak * $level + $direct * $error - $delayed * $previous}]
        set previous $error
    }
    return [list $errors $levels $updates $used]
}

proc rounded {fit} {
    lmap name {direct delayed leak} {format %.4f [dict get $fit $name]}
}

test injection-1 {balanced paths read 1 and 1 with no leak} -body {
    rounded [measure::injection_coefficients {*}[injection_record 1.0 1.0 0.0 {0.0 0.15 -0.15}]]
} -result {1.0000 1.0000 0.0000}

test injection-2 {a weak direct path is told from a weak delayed one} -body {
    list [rounded [measure::injection_coefficients {*}[injection_record 0.95 1.0 0.0 {0.0 0.15 -0.15}]]] \
         [rounded [measure::injection_coefficients {*}[injection_record 1.0 0.95 0.0 {0.0 0.15 -0.15}]]]
} -result {{0.9500 1.0000 0.0000} {1.0000 0.9500 0.0000}}

test injection-3 {a leak of V2 is told from the delayed path} -body {
    rounded [measure::injection_coefficients {*}[injection_record 0.97 1.02 -0.03 {0.0 0.15 -0.15}]]
} -result {0.9700 1.0200 -0.0300}

test injection-4 {V2 held near one level cannot tell the leak from the delayed path} -body {
    measure::injection_coefficients {*}[injection_record 1.0 1.0 0.0 {0.0 0.0}]
} -returnCodes error -match glob -result {*singular*}

test injection-5 {records of unequal length fail} -body {
    measure::injection_coefficients {0 0.02 0.02} {0 0 0} {0 0.02} {1 1 1}
} -returnCodes error -match glob -result {*equal records*}

test injection-6 {too few clocks to fit fail} -body {
    measure::injection_coefficients {0 0.02 0 -0.02} {0 0 0.02 0} {0.02 -0.02 -0.02 0.02} {1 1 1 1}
} -returnCodes error -match glob -result {*at least 8 clocks*}

# Gain and offset fits
test line_fit-1 {a straight line is found exactly} -body {
    lmap value [measure::line_fit {1 2 3} {3 5 7}] {format %.6f $value}
} -result {1.000000 2.000000}

test line_fit-2 {a single position fails} -body {
    measure::line_fit {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {*two distinct*}

test level_residuals-1 {a gain and offset alone leave no residual} -body {
    set residuals [measure::level_residuals {-2 -1 0 1 2} {-0.9 -0.4 0.1 0.6 1.1}]
    expr {abs([measure::worst [dict values $residuals]]) < 1e-12}
} -result 1

test level_residuals-2 {one level off by 1 keeps most of it, with its sign} -body {
    set residuals [measure::level_residuals {-2 -1 0 1 2} {0 0 0 -1 0}]
    format %.4f [dict get $residuals 1]
} -result -0.7000

# Per-level replay of the first integrator
set replay_errors [dict create 3 0.45 4 0.45 -3 -0.45 -4 -0.45]

# The residual that the injected error leaves after a gain and offset over the same levels
proc expected_residuals {levels errors} {
    set values [lmap level $levels {expr {[dict exists $errors $level] ? [dict get $errors $level] : 0.0}}]
    return [measure::level_residuals $levels $values]
}

proc replay_of {record} {
    measure::replay_levels [dict get $record x] [dict get $record y] [dict get $record v1]
}

test replay_levels-1 {an ideal loop record with 0.45 mV at levels +/-3 and +/-4 reads it within 10%} -body {
    set record [loop_records::with_dac_error [loop_records::run 256 [expr {pow(10, -4 / 20.0)}] 2] $replay_errors]
    set found [dict get [replay_of $record] dac_mv]
    set expected [expected_residuals [dict keys $found] $replay_errors]
    set ratio [expr {[dict get $found 3] / [dict get $expected 3]}]
    list [expr {abs([dict get $expected 3]) > 0.3}] [expr {abs($ratio - 1.0) < 0.1}] [expr {[dict get $found 3] > 0}]
} -result {1 1 1}

test replay_levels-2 {the same error with its sign swapped reads negative at +3 and positive at -3} -body {
    set swapped [dict map {level error} $replay_errors {expr {-$error}}]
    set record [loop_records::with_dac_error [loop_records::run 256 [expr {pow(10, -4 / 20.0)}] 2] $swapped]
    set found [dict get [replay_of $record] dac_mv]
    set expected [expected_residuals [dict keys $found] $swapped]
    list [expr {abs([dict get $found 3] / [dict get $expected 3] - 1.0) < 0.1}] \
        [expr {[dict get $found 3] < 0}] [expr {[dict get $found -3] > 0}]
} -result {1 1 1}

test replay_levels-3 {an input gain error of 0.4% is read apart from the levels} -body {
    set record [loop_records::with_dac_error [loop_records::run 256 [expr {pow(10, -4 / 20.0)}] 2] $replay_errors 0.004]
    set replay [replay_of $record]
    set expected [expected_residuals [dict keys [dict get $replay dac_mv]] $replay_errors]
    list [format %.4f [dict get $replay input_gain]] \
        [expr {abs([dict get $replay dac_mv 3] / [dict get $expected 3] - 1.0) < 0.1}]
} -result {0.0040 1}

test replay_levels-4 {the ideal loop reads no level error} -body {
    set replay [replay_of [loop_records::run 256 [expr {pow(10, -4 / 20.0)}] 2]]
    set worst [measure::worst [dict values [dict get $replay dac_mv]]]
    expr {abs($worst) < 1e-6}
} -result 1

test replay_levels-5 {a truncated V1 record fails} -body {
    set record [loop_records::run 256 [expr {pow(10, -4 / 20.0)}] 2]
    measure::replay_levels [dict get $record x] [dict get $record y] [lrange [dict get $record v1] 0 end-10]
} -returnCodes error -match glob -result {*v1 has 246 of 256*}

test replay_levels-6 {a garbled sample fails} -body {
    set record [loop_records::run 256 [expr {pow(10, -4 / 20.0)}] 2]
    measure::replay_levels [dict get $record x] [dict get $record y] [lreplace [dict get $record v1] 40 40 nan?]
} -returnCodes error -match glob -result {*non-number*}

test replay_levels-7 {a level that is not a quantizer level fails} -body {
    set record [loop_records::run 256 [expr {pow(10, -4 / 20.0)}] 2]
    measure::replay_levels [dict get $record x] [lreplace [dict get $record y] 7 7 0.05] [dict get $record v1]
} -returnCodes error -match glob -result {*not a quantizer level*}

test replay_levels-8 {a record of 20 clocks fails} -body {
    set record [loop_records::run 20 0.5 1]
    replay_of $record
} -returnCodes error -match glob -result {*at least 32 clocks*}

removeDirectory measure_scratch
cleanupTests
