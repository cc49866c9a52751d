# Routed timing of fentherm_ctrl at one corner, run by scripts/flow.tcl

foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_db [file join $::env(FLOW_RESULTS) 6_final.odb]
read_spef [file join $::env(FLOW_RESULTS) 6_final.spef]

# Constraints with the built tree
# The SDC creates ideal clocks, so they are propagated through the tree after it.
source $::env(FENTHERM_SDC)
set_propagated_clock [all_clocks]

# The SDC sets the same derate. We set it again so that the figures keep it
# whatever becomes of the SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner = $::env(FLOW_CORNER)"

# Unconstrained endpoints, unclocked registers or loops would leave paths out of the slack.
if {![check_setup -verbose]} {
    error "the constraints leave part of the design untimed"
}

# Paths
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Figures
foreach {name side} {setup_slack_ns max hold_slack_ns min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e6} {
        error "no $side path is timed"
    }
    puts "$name = [format %.3f $slack]"
}
puts "end of timing report"
