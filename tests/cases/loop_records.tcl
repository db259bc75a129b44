# Synthetic loop records
namespace eval ::loop_records {}

# Quantize V2 with the 18 flash thresholds (2k - 17)/36
proc ::loop_records::quantize {v2} {
    set ones 0
    for {set k 0} {$k < 18} {incr k} {
        if {$v2 > (2 * $k - 17) / 36.0} {
            incr ones
        }
    }
    return [expr {($ones - 9) / 9.0}]
}

# Run the ideal loop equations on a sine in bin of a record of count clocks, with an
# optional third harmonic hd3_dbc below the tone
proc ::loop_records::run {count amplitude bin {hd3_dbc ""}} {
    set pi [expr {acos(-1)}]
    set third [expr {$hd3_dbc eq "" ? 0.0 : $amplitude * pow(10, $hd3_dbc / 20.0)}]
    set v1 0.0
    set v2 0.0
    set e_before 0.0
    set record [dict create x {} y {} v1 {} v2 {}]
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$amplitude * sin(2 * $pi * $bin * $n / $count)
                     + $third * sin(6 * $pi * $bin * $n / $count)}]
        set y [quantize $v2]
        set e [expr {$v2 - $y / 2.0}]
        foreach name {x y v1 v2} {
            dict lappend record $name [set $name]
        }
        set next1 [expr {$v1 + ($x - $y) / 2.0}]
        set v2 [expr {$v2 + $v1 - $y + $x / 2.0 + $e - $e_before}]
        set v1 $next1
        set e_before $e
    }
    return $record
}

# A wake-up record: reset until clock release, then the loop with optional faults.
# Options: error and tau (each step short by error * exp(-j / tau), j clocks after release),
# gain (every step scaled), offset (added to every step of both integrators), cm_tau (common modes
# settling from 0.3 V), constant (x held at amplitude).
proc ::loop_records::wake {count amplitude release options} {
    set error [expr {[dict exists $options error] ? [dict get $options error] : 0.0}]
    set tau [expr {[dict exists $options tau] ? [dict get $options tau] : 1.0}]
    set gain [expr {[dict exists $options gain] ? [dict get $options gain] : 1.0}]
    set offset [expr {[dict exists $options offset] ? [dict get $options offset] : 0.0}]
    set cm_tau [expr {[dict exists $options cm_tau] ? [dict get $options cm_tau] : 0.0}]
    set constant [expr {[dict exists $options constant] ? [dict get $options constant] : 0}]

    set pi [expr {acos(-1)}]
    set v1 0.0
    set v2 0.0
    set e_before 0.0
    set record [dict create x {} y {} v1 {} v2 {} cm1 {} cm2 {}]
    for {set n 0} {$n < $count} {incr n} {
        if {$constant} {
            set x $amplitude
        } else {
            set x [expr {$amplitude * sin(2 * $pi * 3 * $n / $count)}]
        }
        set y [expr {$n < $release ? 0.0 : [quantize $v2]}]
        set e [expr {$v2 - $y / 2.0}]
        set cm 0.4
        if {$cm_tau > 0} {
            set cm [expr {0.4 - 0.1 * exp(-$n / $cm_tau)}]
        }
        foreach name {x y v1 v2} {
            dict lappend record $name [set $name]
        }
        dict lappend record cm1 $cm
        dict lappend record cm2 $cm

        if {$n < $release} {
            continue
        }
        set short [expr {$error * exp(-($n - $release) / double($tau))}]
        set scale [expr {$gain * (1.0 - $short)}]
        set step1 [expr {$scale * ($x - $y) / 2.0 + $offset}]
        set step2 [expr {$scale * ($v1 - $y + $x / 2.0 + $e - $e_before) - 4 * $offset}]
        set v1 [expr {$v1 + $step1}]
        set v2 [expr {$v2 + $step2}]
        set e_before $e
    }
    return $record
}

# The record as the argument list of measure::replay_wakeup
proc ::loop_records::lists {record} {
    set result {}
    foreach name {x y v1 v2 cm1 cm2} {
        lappend result [dict get $record $name]
    }
    return $result
}

# Rebuild V1 of a record as if the DAC level of code q were off by errors(q) mV differential and
# the input branch's gain were 1 + input_gain; the codes stay those of the ideal loop
proc ::loop_records::with_dac_error {record errors {input_gain 0.0}} {
    set x [dict get $record x]
    set y [dict get $record y]
    set v1 [lindex [dict get $record v1] 0]
    set rebuilt [list $v1]
    foreach xn [lrange $x 0 end-1] yn [lrange $y 0 end-1] {
        set code [expr {round(9.0 * $yn)}]
        set error [expr {[dict exists $errors $code] ? [dict get $errors $code] : 0.0}]
        set v1 [expr {$v1 + ((1.0 + $input_gain) * $xn - $yn) / 2.0 - $error / 1600.0}]
        lappend rebuilt $v1
    }
    dict set record v1 $rebuilt
    return $record
}
