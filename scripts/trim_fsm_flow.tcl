#!/usr/bin/env tclsh
# Trim-search FSM through the kit's stock OpenROAD flow, timed at the slow and fast corners

source [file join [file dirname [file normalize [info script]]] logic.tcl]

foreach name {FLOW_HOME} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
        puts stderr "error: $name is not set to the flow's folder"
        exit 1
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : [file join $root build]}] trim_fsm_flow]
set flow $::env(FLOW_HOME)
set platform ihp-sg13g2

# Place and route on two cores
file delete -force $work
file mkdir $work
logic::run make -C $flow DESIGN_CONFIG=[file join $root flow config.mk] TRIM_FSM_ROOT=$root \
    WORK_HOME=$work NUM_CORES=2
set results [file join $work results $platform trim_fsm base]
set logs [file join $work logs $platform trim_fsm base]

set file [open [file join $logs 5_2_route.json]]
set violations [logic::route_violations [read $file]]
close $file

# Time the routed block at each corner alone, derated by 5%
set setup {}
set hold {}
foreach corner {slow_1p08V_125C fast_1p32V_m40C} {
    set ::env(CORNER_LIB) [file join $flow platforms $platform lib sg13g2_stdcell_$corner.lib]
    set ::env(CORNER_NAME) $corner
    set ::env(RESULTS) $results
    set output [logic::run openroad -exit -no_init -threads 1 [file join $root flow sta.tcl]]
    lappend setup [logic::figure $output sta_setup_ns]
    lappend hold [logic::figure $output sta_hold_ns]
    puts "corner $corner: setup slack [lindex $setup end] ns, hold slack [lindex $hold end] ns"
}

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" [logic::worst $setup]]
puts [format "hold_slack_ns = %.4f" [logic::worst $hold]]
