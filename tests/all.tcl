# Run every tcltest suite in this folder
package require tcltest

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
foreach suite [lsort [glob -directory $folder *.test]] {
    puts "== [file tail $suite]"
    set output [exec -ignorestderr [info nameofexecutable] $suite 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $suite]: no tcltest summary, counted as failed"
        incr failed
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0 ? 1 : 0}]
