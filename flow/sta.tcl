# Sign-off timing of the routed trim-search FSM at one corner, with a 5% derate
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Derate every cell and wire both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "sta_setup_ns = [format %.4f [expr {1e9 * [sta::worst_slack_cmd max]}]]"
puts "sta_hold_ns = [format %.4f [expr {1e9 * [sta::worst_slack_cmd min]}]]"
