package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts flow.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Timing report of one corner

test flow-timing-good {a whole report gives its two slacks} -body {
    flow::read_timing fast [read_case flow_timing_good.log]
} -result {setup_slack_ns 10.808 hold_slack_ns 0.111}

test flow-timing-garbled {a garbled slack fails} -body {
    flow::read_timing fast [read_case flow_timing_garbled.log]
} -returnCodes error -match glob -result {*setup_slack_ns = 10.8#8, not a number*}

test flow-timing-truncated {a report cut inside a path fails} -body {
    flow::read_timing fast [read_case flow_timing_truncated.log]
} -returnCodes error -match glob -result {*ends before "end of timing report"*}

test flow-timing-other-corner {a report of the other corner fails} -body {
    flow::read_timing slow [read_case flow_timing_good.log]
} -returnCodes error -match glob -result {*not for the slow corner*}

test flow-timing-missing-figure {a report without its hold slack fails} -body {
    flow::read_timing fast "corner = fast\nsetup_slack_ns = 1.000\nend of timing report\n"
} -returnCodes error -match glob -result {*gives no hold_slack_ns*}

test flow-timing-twice {a slack given twice fails} -body {
    flow::read_timing fast "corner = fast\nsetup_slack_ns = 1.000\nsetup_slack_ns = 2.000\nhold_slack_ns = 0.100\nend of timing report\n"
} -returnCodes error -match glob -result {*setup_slack_ns more than once*}

test flow-timing-empty {an empty report fails} -body {
    flow::read_timing fast ""
} -returnCodes error -match glob -result {*not for the fast corner*}

test flow-timing-propagated {a path through the built tree gives its slacks} -body {
    flow::read_timing fast [read_case flow_timing_propagated.log]
} -result {setup_slack_ns 10.808 hold_slack_ns 0.111}

test flow-timing-ideal {a path with an ideal clock fails} -body {
    flow::read_timing fast [read_case flow_timing_ideal.log]
} -returnCodes error -match glob -result {*fast timing report times an ideal clock*}

test flow-timing-no-clock {a report without a propagated clock fails} -body {
    flow::read_timing fast "corner = fast\nsetup_slack_ns = 1.000\nhold_slack_ns = 0.100\nend of timing report\n"
} -returnCodes error -match glob -result {*shows no propagated clock*}

test flow-worst {each slack is the worse of the two corners} -body {
    flow::worst {slow {setup_slack_ns 9.430 hold_slack_ns 0.328} fast {setup_slack_ns 10.808 hold_slack_ns 0.111}}
} -result {setup_slack_ns 9.430 hold_slack_ns 0.111}

test flow-worst-none {no corner fails} -body {
    flow::worst {}
} -returnCodes error -match glob -result {*no corner was timed*}

# Detailed routing's DRC report against its log

test flow-drc-good {three markers that the log also counts} -body {
    flow::read_drc [read_case flow_drc_good.rpt] [read_case flow_route_three.log]
} -result 3

test flow-drc-clean {an empty report after a clean route gives no markers} -body {
    flow::read_drc [read_case flow_drc_clean.rpt] [read_case flow_route_clean.log]
} -result 0

test flow-drc-garbled {a garbled bbox line fails} -body {
    flow::read_drc [read_case flow_drc_garbled.rpt] [read_case flow_route_three.log]
} -returnCodes error -match glob -result {*line 8 is not part of a marker*}

test flow-drc-truncated {a report cut inside a marker fails} -body {
    flow::read_drc [read_case flow_drc_truncated.rpt] [read_case flow_route_three.log]
} -returnCodes error -match glob -result {*ends inside a marker*}

test flow-drc-short {a report with fewer markers than the log fails} -body {
    flow::read_drc [read_case flow_drc_clean.rpt] [read_case flow_route_three.log]
} -returnCodes error -match glob -result {*holds 0 markers, the routing log 3*}

test flow-drc-unfinished {a log that stops before the end of routing fails} -body {
    flow::read_drc [read_case flow_drc_clean.rpt] [join [lrange [split [read_case flow_route_clean.log] \n] 0 end-2] \n]
} -returnCodes error -match glob -result {*no end of detailed routing*}

test flow-drc-missing {a missing report fails} -body {
    flow::read_file [file join $cases flow_drc_absent.rpt]
} -returnCodes error -match glob -result {*flow_drc_absent.rpt is missing*}

# Antenna report

test flow-antennas-good {a whole report gives its count} -body {
    flow::read_antennas "\[INFO ANT-0002\] Found 2 net violations.\nantenna_nets = 2\nend of antenna report\n"
} -result 2

test flow-antennas-garbled {a count that is not a whole number fails} -body {
    flow::read_antennas "antenna_nets = two\nend of antenna report\n"
} -returnCodes error -match glob -result {*antenna_nets = two, not a number*}

test flow-antennas-truncated {a report without its closing line fails} -body {
    flow::read_antennas "antenna_nets = 0\n"
} -returnCodes error -match glob -result {*ends before "end of antenna report"*}

# ORFS's settings

test flow-variables {print targets give each setting} -body {
    flow::read_variables {CORNERS SLOW_LIB_FILES} "CORNERS: slow fast\nSLOW_LIB_FILES: /lib/slow.lib\n"
} -result {CORNERS {slow fast} SLOW_LIB_FILES /lib/slow.lib}

test flow-variables-empty {an empty setting fails} -body {
    flow::read_variables {CORNERS FAST_LIB_FILES} "CORNERS: slow fast\nFAST_LIB_FILES: \n"
} -returnCodes error -match glob -result {*ORFS gave no FAST_LIB_FILES*}

cleanupTests
