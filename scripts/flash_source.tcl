#!/usr/bin/env tclsh
# Flash thresholds through the test path and through V2

source [file join [file dirname [file normalize [info script]]] trim_search.tcl]
source [file join [file dirname [file normalize [info script]]] session.tcl]

set root [pwd]

lassign [run_settings [file join $root spice flash.sp] [file join $root spice divider.sp]] supply reference

# Clock at the modulator's period, since the comparator tail floats through the reset phase.
# A trial is two rising edges, the decision read before the third.
set period 312.5e-9
set first_edge 10e-9
set edge 0.2e-9

# Drive at the flash's operating common mode, 18.5 taps (the second integrator's output)
set common_mode [expr {18.5 * $reference / 36.0}]
set comparators {0 9 17}

# Write the deck: divider, flash with its test switches, V2 through the second integrator's
# output resistance and ATP and ATN through the tester's 1 kohm source
set deck [file join $::env(SIGNOFF_DIR) flash_bench.sp]
set file [open $deck w]
set taps {}
for {set tap 0} {$tap <= 35} {incr tap} {
    lappend taps t$tap
}
set flash_taps [lrange $taps 10 27]
set trims {}
for {set bit 0} {$bit < 72} {incr bit} {
    lappend trims trim$bit
}
set outputs {}
set complements {}
for {set comparator 0} {$comparator < 18} {incr comparator} {
    lappend outputs d$comparator
    lappend complements db$comparator
}
set high [expr {$period / 2.0 - $edge}]
puts $file "flash thresholds through two paths
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include [file join $root spice divider.sp]
.include [file join $root spice flash.sp]
vsupply supply 0 $supply
vreference reference 0 $reference
xdivider reference supply [join $taps] tmid 0 divider
vv2p v2p_src 0 $common_mode
rv2p v2p_src v2p 1.13k
vv2n v2n_src 0 $common_mode
rv2n v2n_src v2n 1.13k
vatp atp_src 0 $common_mode
ratp atp_src atp 1k
vatn atn_src 0 $common_mode
ratn atn_src atn 1k
vtest test 0 0
vclk clk 0 pulse(0 $supply $first_edge $edge $edge $high $period)
xflash v2p v2n atp atn test [join $flash_taps] clk [join $trims] [join $outputs] [join $complements] supply supply 0 flash"
foreach net [concat $outputs $complements] {
    puts $file "c$net $net 0 5f"
}
foreach net $trims {
    set bit [string range $net 4 end]
    puts $file "v$net $net 0 [expr {$bit % 4 == 3 ? $supply : 0}]"
}
puts $file ".end"
close $file

start_simulator $deck flash_bench.log

command "set num_threads=1\noption reltol=1e-4"

# Tap of a comparator in mV, L(k + 10, 27 - k)
proc tap_of {comparator} {
    global reference
    return [expr {(2 * $comparator - 17) * $reference / 36.0 * 1000.0}]
}

# Choose the path to the flash inputs: V2 in normal operation, ATP and ATN in test mode
proc set_path {path} {
    global supply
    command "alter vtest dc = [expr {$path eq "test" ? $supply : 0}]"
}

# Run a number of clocks with a differential input (mV) on both paths, and read one comparator's decisions
proc decisions {comparator input clocks} {
    global period first_edge supply common_mode
    set positive [expr {$common_mode + $input / 2000.0}]
    set negative [expr {$common_mode - $input / 2000.0}]
    set stop [expr {$first_edge + ($clocks - 0.5) * $period}]
    set lines {}
    foreach source {vv2p vatp} {
        lappend lines "alter $source dc = $positive"
    }
    foreach source {vv2n vatn} {
        lappend lines "alter $source dc = $negative"
    }
    lappend lines "save v(d$comparator)" "tran 0.5n $stop"
    for {set clock 1} {$clock <= $clocks} {incr clock} {
        set time [expr {$first_edge + ($clock - 0.5) * $period}]
        lappend lines "meas tran decision$clock find v(d$comparator) at=$time"
    }
    lappend lines "destroy all"
    return [read_decisions [command [join $lines \n]] $clocks $supply]
}

# Threshold trial: the decision at the second rising edge
proc trial {comparator input} {
    return [lindex [decisions $comparator $input 2] end]
}

proc threshold {comparator} {
    set tap [tap_of $comparator]
    return [trim_search::crossing [list trial $comparator] [expr {$tap - 150.0}] [expr {$tap + 150.0}] 11]
}

if {[catch {
    # Compare each threshold through the tester's path with the one through V2
    set differences {}
    foreach comparator $comparators {
        set tap [tap_of $comparator]
        foreach path {test normal} {
            set_path $path
            set found($path) [expr {[threshold $comparator] - $tap}]
        }
        lappend differences [expr {$found(test) - $found(normal)}]
        puts stderr [format "comparator %d: %.2f mV through the test path, %.2f mV through V2" \
                         $comparator $found(test) $found(normal)]
        lappend report [format "threshold_test_%d_mv = %.3f" $comparator $found(test)] \
            [format "threshold_normal_%d_mv = %.3f" $comparator $found(normal)]
    }
    lappend report [format "source_error_mv = %.3f" [trim_search::worst $differences]]
} message]} {
    puts stderr "error: $message"
    stop_simulator
    exit 1
}
stop_simulator
puts [join $report \n]
