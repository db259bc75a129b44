#!/usr/bin/env tclsh
# Trim bench of the comparator slice

source [file join [file dirname [file normalize [info script]]] trim_search.tcl]
source [file join [file dirname [file normalize [info script]]] session.tcl]

lassign [run_settings] supply reference

set period 312.5e-9
set segment 741.0
set drive_step 2.5

# Drive at the flash's operating common mode, 18.5 taps (the second integrator's output)
set common_mode [expr {18.5 * $reference / 36.0}]
set comparators {0 9 17}

# Write the deck, with clkb from the flash's clock inverter at one slice's share of its width
set deck [file join $::env(SIGNOFF_DIR) trim_bench.sp]
set file [open $deck w]
puts $file "trim bench of the comparator slice
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
xdut inp inn refp refn clk clkb trim0 trim1 trim2 trim3 out outb vdd 0 comparator
vsupply vdd 0 $supply
cout out 0 10f
coutb outb 0 10f
vrefp refp_src 0 0.4
rrefp refp_src refp 5k
vrefn refn_src 0 0.4
rrefn refn_src refn 5k
vinp inp_src 0 $common_mode
rinp inp_src inp 2k
vinn inn_src 0 $common_mode
rinn inn_src inn 2k
vclk clk_src 0 pulse(0 $supply 10n 0.2n 0.2n 156.05n $period)
rclk clk_src clk 100
xckn clkb clk 0 0 sg13_lv_nmos w=0.17u l=0.13u
xckp clkb clk vdd vdd sg13_lv_pmos w=0.33u l=0.13u
"
foreach bit {0 1 2 3} {
    puts $file "vtrim$bit trim${bit}_src 0 0\nrtrim$bit trim${bit}_src trim$bit 1k"
}
puts $file ".end"
close $file

start_simulator $deck trim_bench.log

# Tighten the tolerance: the tail node floats in reset, and at reltol=1e-3 it stopped ngspice with "timestep too small"
command "set num_threads=1\noption reltol=1e-4"

# Put a comparator's taps on the slice through the divider's source impedance
proc set_taps {comparator} {
    global reference segment
    set positive [expr {$comparator + 10}]
    set negative [expr {27 - $comparator}]
    set lines {}
    foreach {name tap} [list refp $positive refn $negative] {
        set voltage [expr {$tap * $reference / 36.0}]
        set resistance [expr {$segment * $tap * (36 - $tap) / 36.0}]
        lappend lines "alter v${name} dc = $voltage" "alter r${name} = $resistance"
    }
    command [join $lines \n]
    return [expr {($positive - $negative) * $reference / 36.0 * 1000.0}]
}

proc set_code {code} {
    global supply
    set lines {}
    foreach bit {0 1 2 3} {
        set voltage [expr {(($code >> $bit) & 1) * $supply}]
        lappend lines "alter vtrim$bit dc = $voltage"
    }
    command [join $lines \n]
}

# Run a number of clocks at one differential input (mV) and read the decision of each
proc decisions {input clocks} {
    global period supply common_mode
    set positive [expr {$common_mode + $input / 2000.0}]
    set negative [expr {$common_mode - $input / 2000.0}]
    set stop [expr {10e-9 + $clocks * $period + 40e-9}]
    set lines [list "alter vinp dc = $positive" "alter vinn dc = $negative" \
                   "tran 0.5n $stop"]
    for {set clock 1} {$clock <= $clocks} {incr clock} {
        set time [expr {10e-9 + $clock * $period + 30e-9}]
        lappend lines "meas tran decision$clock find v(out) at=$time"
    }
    lappend lines "destroy all"
    return [read_decisions [command [join $lines \n]] $clocks $supply]
}

# Threshold trial: the decision at the second rising edge of a fresh run
proc trial {input} {
    return [lindex [decisions $input 1] end]
}

# Tester trial: wait two clocks, then seven decisions
proc tester {drive code} {
    set_code $code
    return [lrange [decisions $drive 9] 2 end]
}

proc threshold {tap} {
    return [trim_search::crossing trial [expr {$tap - 100.0}] [expr {$tap + 100.0}] 11]
}

if {[catch {
    set before {}
    set after {}
    set codes {}
    foreach comparator $comparators {
        set tap [set_taps $comparator]

        # Threshold before trim
        set_code 8
        set error_before [expr {[threshold $tap] - $tap}]
        lappend before $error_before
        if {$comparator == 9} {
            set offset $error_before
        }

        # Tester search with the half-step drive
        set code [trim_search::search [list tester [expr {$tap + $drive_step}]]]
        lappend codes $code

        # Threshold after trim
        set_code $code
        lappend after [expr {[threshold $tap] - $tap}]
        puts stderr [format "comparator %d: error %.2f mV before, code %d, %.2f mV after" \
                         $comparator $error_before $code [lindex $after end]]
    }
    set worst_before [trim_search::worst $before]
    set worst_after [trim_search::worst $after]
} message]} {
    puts stderr "error: $message"
    stop_simulator
    exit 1
}
stop_simulator

puts [format "offset_mv = %.3f" $offset]
puts [format "error_before_mv = %.3f" $worst_before]
puts [format "error_after_mv = %.3f" $worst_after]
foreach comparator $comparators code $codes {
    puts "code_$comparator = $code"
}
