# Antenna check of the final fentherm_ctrl, run by scripts/flow.tcl

read_db [file join $::env(FLOW_RESULTS) 6_final.odb]

set nets [check_antennas -verbose]
puts "antenna_nets = $nets"
puts "end of antenna report"
