# Run settings and one interactive ngspice session for the slice and flash command benches

# Read the corner's supply and reference, and check the files a deck will include
proc run_settings {args} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VREF} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "error: $name is not set"
            exit 1
        }
    }
    set supply $::env(SIGNOFF_VDD)
    set reference $::env(SIGNOFF_VREF)
    foreach value [list $supply $reference] {
        if {![string is double -strict $value]} {
            puts stderr "error: bad supply or reference '$value'"
            exit 1
        }
    }
    foreach file [concat [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)] $args] {
        if {![file readable $file]} {
            puts stderr "error: $file can't be read"
            exit 1
        }
    }
    return [list $supply $reference]
}

# Start one simulator for the whole run, so that one mismatch draw holds
proc start_simulator {deck logname} {
    global simulator log
    cd $::env(SIGNOFF_DIR)
    set log [open [file join $::env(SIGNOFF_DIR) $logname] w]
    if {[catch {open "|stdbuf -oL ngspice -p [list $deck] 2>@1" r+} simulator]} {
        puts stderr "error: can't start ngspice: $simulator"
        exit 1
    }
    fconfigure $simulator -buffering line
}

# Send commands and collect the answer up to a marker
proc command {lines} {
    global simulator log
    foreach line [split $lines \n] {
        puts $simulator $line
    }
    puts $simulator "echo END_OF_ANSWER"
    set answer {}
    while {1} {
        if {[gets $simulator line] < 0} {
            error "ngspice stopped"
        }
        puts $log $line
        if {$line eq "END_OF_ANSWER"} {
            break
        }
        if {[regexp -nocase {error|too small|singular|aborted} $line]} {
            error "ngspice: $line"
        }
        lappend answer $line
    }
    return $answer
}

# End the session and its log
proc stop_simulator {} {
    global simulator log
    catch {puts $simulator quit}
    catch {close $simulator}
    close $log
}

# Read the decisions that the measures decision1 to decisionN found, high above half the supply
proc read_decisions {answer clocks supply} {
    set result {}
    for {set clock 1} {$clock <= $clocks} {incr clock} {
        set found [lsearch -inline -regexp $answer "^decision$clock\\s*=\\s*\\S+"]
        if {![regexp "^decision$clock\\s*=\\s*(\\S+)" $found -> voltage]
            || ![string is double -strict $voltage]} {
            error "no decision at clock $clock"
        }
        lappend result [expr {$voltage > $supply / 2.0 ? 1 : 0}]
    }
    return $result
}
