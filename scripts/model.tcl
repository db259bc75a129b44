# Real-number model of the loop: parameters in, record out
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Compile the model once into folder
proc model::build {folder} {
    variable root
    set binary [file join $folder palisade_model.vvp]
    if {[catch {exec iverilog -g2012 -o $binary [file join $root rtl palisade_model.sv] 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $binary
}

# Run the model with a dict of block parameters and a dict of stimulus settings
# (clocks, amplitude, bin, dc, impulse, seed); returns a dict of x, y, v1 and v2 lists
proc model::run {binary folder parameters stimulus} {
    set path [file join $folder model_parameters.txt]
    set file [open $path w]
    dict for {name value} $parameters {
        if {$name in {dac_error offset}} {
            set index 0
            foreach item $value {
                puts $file "$name $index $item"
                incr index
            }
        } else {
            puts $file "$name $value"
        }
    }
    close $file

    set out [file join $folder model_record.txt]
    file delete $out
    set arguments [list +params=$path +out=$out]
    dict for {name value} $stimulus {
        lappend arguments +$name=$value
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} message]} {
        error "model: vvp failed: $message"
    }
    if {[string match {*FATAL*} $message]} {
        error "model: $message"
    }
    set record [dict create x {} y {} v1 {} v2 {}]
    foreach line [split [string trim [measure::read_text $out "model record"]] \n] {
        if {[llength $line] != 5} {
            error "model: bad record line '$line'"
        }
        lassign $line n x y v1 v2
        foreach name {x y v1 v2} {
            dict lappend record $name [set $name]
        }
    }
    if {[dict exists $stimulus clocks] && [llength [dict get $record y]] != [dict get $stimulus clocks]} {
        error "model: the record holds [llength [dict get $record y]] clocks"
    }
    return $record
}
