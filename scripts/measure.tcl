# Waveform measurements
package require Tcl 8.6
package require math::fourier

namespace eval ::measure {
    namespace export read_text read_table column sample_at crossing window_mean worst \
        sndr decimate_levels replay_wakeup least_squares injection_coefficients \
        line_fit level_residuals replay_levels
}

# Read a whole text file, naming what was expected when it is missing
proc ::measure::read_text {path what} {
    if {![file readable $path]} {
        error "measure: no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc ::measure::read_table {path} {
    set text [read_text $path table]

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "measure: $path holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "measure: $path has no header line"
        }
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $number has [llength $fields] fields, expected $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $number has a non-number '$field'"
            }
        }
        lappend rows $fields
    }
    return [dict create names $names rows $rows]
}

# Pick one named column of a table as a list
proc ::measure::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "measure: no column '$name' in [dict get $table names]"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

# Interpolate v(t) linearly at each requested time
proc ::measure::sample_at {times values at} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "measure: sample_at needs two equal lists of at least two points"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set result {}
    set index 0
    foreach time $at {
        if {$time < $first || $time > $last} {
            error "measure: time $time lies outside the record ($first to $last)"
        }
        while {$index < $count - 2 && [lindex $times $index+1] < $time} {
            incr index
        }
        if {[lindex $times $index] > $time} {
            set index 0
            while {$index < $count - 2 && [lindex $times $index+1] < $time} {
                incr index
            }
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        if {$t1 == $t0} {
            lappend result $v1
        } else {
            lappend result [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $result
}

# Find the crossings of a level in one direction (rise or fall) after a start time
proc ::measure::crossing {times values level edge {from -Inf} {count 1}} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not '$edge'"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "measure: crossing needs two equal lists of at least two points"
    }
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time > $from} {
            set up [expr {$previous < $level && $value >= $level}]
            set down [expr {$previous > $level && $value <= $level}]
            if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
                set at [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
                if {$at >= $from} {
                    lappend found $at
                    if {$count > 0 && [llength $found] == $count} {
                        break
                    }
                }
            }
        }
        set previous_time $time
        set previous $value
    }
    if {[llength $found] == 0 || ($count > 0 && [llength $found] < $count)} {
        error "measure: only [llength $found] $edge crossings of $level after $from"
    }
    return $found
}

# Average v(t) over a window by the trapezoid rule
proc ::measure::window_mean {times values start stop} {
    if {!($stop > $start)} {
        error "measure: window $start to $stop is empty"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$start < $first || $stop > $last} {
        error "measure: window $start to $stop lies outside the record"
    }
    set inner {}
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend inner $time $value
        }
    }
    set edges [sample_at $times $values [list $start $stop]]
    set points [list $start [lindex $edges 0] {*}$inner $stop [lindex $edges 1]]
    set area 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} {
            break
        }
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Pick the value of largest magnitude, keeping its sign
proc ::measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: worst of nothing"
    }
    set pick [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: worst of a non-number '$value'"
        }
        if {abs($value) > abs($pick)} {
            set pick $value
        }
    }
    return $pick
}

# SNDR of a coherent record with its tone in tone_bin, over bins 1 to band_bins.
# A Hann window keeps the shaped noise above the band from leaking into it. Its lobes put
# the tone in tone_bin +/- 1 and the mean in bins 0 and 1, so those bins are left out of
# the noise. A tone in bin 2 keeps its third harmonic inside a 256-clock band.
proc ::measure::sndr {samples tone_bin band_bins} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "measure: sndr needs a power-of-two record, got $count samples"
    }
    if {$tone_bin < 2 || $tone_bin + 1 > $band_bins || $band_bins >= $count / 2} {
        error "measure: tone bin $tone_bin must lie inside band 2 to [expr {$band_bins - 1}]"
    }
    set pi [expr {acos(-1)}]
    set windowed {}
    set n 0
    foreach value $samples {
        if {![string is double -strict $value]} {
            error "measure: sndr sample '$value' is not a number"
        }
        lappend windowed [expr {$value * 0.5 * (1.0 - cos(2 * $pi * $n / $count))}]
        incr n
    }

    set spectrum [::math::fourier::dft $windowed]
    set signal 0.0
    set noise 0.0
    for {set bin 2} {$bin <= $band_bins} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        set power [expr {$re * $re + $im * $im}]
        if {abs($bin - $tone_bin) <= 1} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    if {$signal <= 0.0} {
        error "measure: no tone in bin $tone_bin"
    }
    if {$noise <= 0.0} {
        error "measure: no noise in the band, the record cannot be real"
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

# Turn thermometer sums into quantizer levels Y = (ones - 9) / 9
proc ::measure::decimate_levels {sums} {
    set levels {}
    foreach sum $sums {
        set ones [expr {round($sum)}]
        if {abs($sum - $ones) > 0.25 || $ones < 0 || $ones > 18} {
            error "measure: thermometer sum $sum is not a whole count of 0 to 18"
        }
        lappend levels [expr {($ones - 9) / 9.0}]
    }
    return $levels
}

# Replay the loop equations from the run's own output and find when the loop has woken.
# Each list holds one value per clock, taken at the end of phase 1 in full-scale units.
# An update counts as settled within relative times its own size plus a small floor, once the
# settled loop's constant offset in each update is taken out.
proc ::measure::replay_wakeup {x y v1 v2 cm1 cm2 relative floor cm_relative} {
    set count [llength $x]
    foreach name {y v1 v2 cm1 cm2} {
        if {[llength [set $name]] != $count} {
            error "measure: replay needs equal records, $name has [llength [set $name]] of $count"
        }
    }
    if {$count < 12} {
        error "measure: replay needs at least 12 clocks, got $count"
    }

    # Final common modes from the last quarter of the record
    set tail [expr {$count - $count / 4}]
    foreach name {cm1 cm2} {
        set sum 0.0
        foreach value [lrange [set $name] $tail end] {
            set sum [expr {$sum + $value}]
        }
        set final($name) [expr {$sum / ($count - $tail)}]
    }

    # Find each update's miss against the loop equations
    set misses1 {}
    set misses2 {}
    set wants1 {}
    set wants2 {}
    for {set n 1} {$n < $count - 1} {incr n} {
        set xn [lindex $x $n]
        set yn [lindex $y $n]
        set e_now [expr {[lindex $v2 $n] - $yn / 2.0}]
        set e_before [expr {[lindex $v2 $n-1] - [lindex $y $n-1] / 2.0}]
        set want1 [expr {($xn - $yn) / 2.0}]
        set want2 [expr {[lindex $v1 $n] - $yn + $xn / 2.0 + $e_now - $e_before}]
        lappend wants1 $want1
        lappend wants2 $want2
        lappend misses1 [expr {[lindex $v1 $n+1] - [lindex $v1 $n] - $want1}]
        lappend misses2 [expr {[lindex $v2 $n+1] - [lindex $v2 $n] - $want2}]
    }

    # Take the settled loop's own update offsets from the last quarter, as the common modes.
    # A constant offset is a DC error of the awake loop, which the DC rows judge.
    foreach name {misses1 misses2} {
        set values [lrange [set $name] [expr {$tail - 1}] end]
        set offset($name) [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }

    # Mark each clock whose update, or common mode, breaks the loop equations
    set last_bad -1
    for {set n 1} {$n < $count - 1} {incr n} {
        set want1 [lindex $wants1 $n-1]
        set want2 [lindex $wants2 $n-1]
        set miss1 [expr {[lindex $misses1 $n-1] - $offset(misses1)}]
        set miss2 [expr {[lindex $misses2 $n-1] - $offset(misses2)}]
        set bad [expr {abs($miss1) > $relative * abs($want1) + $floor
                       || abs($miss2) > $relative * abs($want2) + $floor}]
        foreach name {cm1 cm2} {
            set value [lindex [set $name] $n]
            if {abs($value - $final($name)) > $cm_relative * abs($final($name))} {
                set bad 1
            }
        }
        if {$bad} {
            set last_bad $n
        }
    }
    if {$last_bad >= $tail - 1} {
        error "measure: the loop never follows its equations (last miss at clock $last_bad of $count)"
    }
    return [expr {max(1, $last_bad + 1)}]
}

# Solve an overdetermined linear system in the least-squares sense by its normal equations.
# rows holds one list of regressors a measurement; the result holds one coefficient a regressor.
proc ::measure::least_squares {rows values} {
    set count [llength $rows]
    if {$count == 0 || $count != [llength $values]} {
        error "measure: least squares needs one value a row, got [llength $values] for $count rows"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "measure: least squares needs at least $width rows, got $count"
    }

    # Build the normal equations
    for {set i 0} {$i < $width} {incr i} {
        for {set j 0} {$j <= $width} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows value $values {
        if {[llength $row] != $width} {
            error "measure: least squares rows differ in length"
        }
        foreach entry [list {*}$row $value] {
            if {![string is double -strict $entry]} {
                error "measure: least squares entry '$entry' is not a number"
            }
        }
        for {set i 0} {$i < $width} {incr i} {
            for {set j 0} {$j < $width} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $row $i] * [lindex $row $j]}]
            }
            set normal($i,$width) [expr {$normal($i,$width) + [lindex $row $i] * $value}]
        }
    }

    # Eliminate with partial pivoting; a pivot far below the diagonal's scale means the
    # regressors do not separate the coefficients
    set scale 0.0
    for {set i 0} {$i < $width} {incr i} {
        set scale [expr {max($scale, abs($normal($i,$i)))}]
    }
    for {set column 0} {$column < $width} {incr column} {
        set pivot $column
        for {set i [expr {$column + 1}]} {$i < $width} {incr i} {
            if {abs($normal($i,$column)) > abs($normal($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($normal($pivot,$column)) <= 1e-9 * $scale} {
            error "measure: least squares is singular, regressor $column is not separated"
        }
        for {set j 0} {$j <= $width} {incr j} {
            set swap $normal($column,$j)
            set normal($column,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        for {set i [expr {$column + 1}]} {$i < $width} {incr i} {
            set factor [expr {$normal($i,$column) / $normal($column,$column)}]
            for {set j $column} {$j <= $width} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($column,$j)}]
            }
        }
    }
    set result [lrepeat $width 0.0]
    for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
        set sum $normal($i,$width)
        for {set j [expr {$i + 1}]} {$j < $width} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / $normal($i,$i)}]
    }
    return $result
}

# Split the second integrator's update into its direct and delayed injection paths.
# Each list holds one value a clock: errors e[n] = V2[n] - Y[n]/2, levels V2[n], updates the
# change of V2 over the clock less every other branch's share, and used 1 for a clock to fit.
# The fit is update[n] = offset + leak V2[n] + direct e[n] - delayed e[n-1], so a record must
# hold V2 at more than one level to tell the leak from the delayed path. Ideal paths read 1 and 1.
proc ::measure::injection_coefficients {errors levels updates used} {
    set count [llength $errors]
    foreach name {levels updates used} {
        if {[llength [set $name]] != $count} {
            error "measure: injection fit needs equal records, $name has [llength [set $name]] of $count"
        }
    }
    set rows {}
    set values {}
    for {set n 1} {$n < $count} {incr n} {
        if {![lindex $used $n]} {
            continue
        }
        lappend rows [list 1.0 [lindex $levels $n] [lindex $errors $n] [expr {-[lindex $errors $n-1]}]]
        lappend values [lindex $updates $n]
    }
    if {[llength $rows] < 8} {
        error "measure: injection fit needs at least 8 clocks, got [llength $rows]"
    }
    set fit [least_squares $rows $values]
    lassign $fit offset leak direct delayed

    set square 0.0
    foreach row $rows value $values {
        set fitted 0.0
        foreach entry $row coefficient $fit {
            set fitted [expr {$fitted + $entry * $coefficient}]
        }
        set square [expr {$square + ($value - $fitted) ** 2}]
    }
    return [dict create direct $direct delayed $delayed leak $leak offset $offset \
        clocks [llength $rows] residual [expr {sqrt($square / [llength $rows])}]]
}

# Fit values = offset + slope * positions by least squares, returned as {offset slope}
proc ::measure::line_fit {positions values} {
    set count [llength $positions]
    if {$count != [llength $values]} {
        error "measure: line_fit needs equal lists, got $count positions and [llength $values] values"
    }
    if {[llength [lsort -unique -real $positions]] < 2} {
        error "measure: line_fit needs at least two distinct positions"
    }
    return [least_squares [lmap position $positions {list 1.0 $position}] $values]
}

# Take the best gain and offset out of a value per level; returns a dict of level to residual
proc ::measure::level_residuals {levels values} {
    if {[llength $levels] < 3} {
        error "measure: a gain and offset fit needs at least three levels, got [llength $levels]"
    }
    lassign [line_fit $levels $values] offset slope
    set residuals [dict create]
    foreach level $levels value $values {
        dict set residuals $level [expr {$value - $offset - $slope * $level}]
    }
    return $residuals
}

# Replay the first integrator's update V1[n+1] = V1[n] + X[n]/2 - Y[n]/2 from values taken at
# the falling clock edges, in full-scale units, and fit its miss with an input gain term and
# one term per level. Levels met fewer than min_count times get no term and their clocks are
# left out. Returns a dict: input_gain (relative), terms (level to term, in full scale of V1),
# dac_mv (level to the DAC error in mV differential that the term stands for, after the best
# gain and offset over the levels are taken out) and clocks (the count fitted).
proc ::measure::replay_levels {x y v1 {min_count 3}} {
    set count [llength $x]
    foreach name {y v1} {
        if {[llength [set $name]] != $count} {
            error "measure: replay needs equal records, $name has [llength [set $name]] of $count"
        }
    }
    if {$count < 32} {
        error "measure: a level replay needs at least 32 clocks, got $count"
    }
    foreach list [list $x $y $v1] {
        foreach value $list {
            if {![string is double -strict $value]} {
                error "measure: replay of a non-number '$value'"
            }
        }
    }

    # Count the levels, codes q = 9 Y
    set codes {}
    foreach value [lrange $y 0 end-1] {
        set code [expr {round(9.0 * $value)}]
        if {abs(9.0 * $value - $code) > 1e-6 || abs($code) > 9} {
            error "measure: level $value is not a quantizer level"
        }
        lappend codes $code
        dict incr seen $code
    }
    set kept [lsort -integer [dict keys [dict filter $seen script {code times} {expr {$times >= $min_count}}]]]
    if {[llength $kept] < 3} {
        error "measure: only [llength $kept] levels met $min_count times or more"
    }

    # Fit miss = g X + sum of a(q) [Y = q]
    set width [expr {[llength $kept] + 1}]
    set rows {}
    set misses {}
    for {set n 0} {$n < $count - 1} {incr n} {
        set column [lsearch -exact $kept [lindex $codes $n]]
        if {$column < 0} {
            continue
        }
        set xn [lindex $x $n]
        set row [lrepeat $width 0.0]
        lset row 0 $xn
        lset row [expr {$column + 1}] 1.0
        lappend rows $row
        lappend misses [expr {[lindex $v1 $n+1] - [lindex $v1 $n] - ($xn - [lindex $y $n]) / 2.0}]
    }
    set fitted [llength $rows]
    set solution [least_squares $rows $misses]

    # A DAC error of d volts differential at level Y moves V1 by -d / (2 VREF)
    set terms [dict create]
    set errors {}
    foreach code $kept value [lrange $solution 1 end] {
        dict set terms $code $value
        lappend errors [expr {-1600.0 * $value}]
    }
    return [dict create input_gain [expr {2.0 * [lindex $solution 0]}] terms $terms \
        dac_mv [level_residuals $kept $errors] clocks $fitted]
}

package provide palisade::measure 1.0
