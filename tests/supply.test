package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $here .. scripts supply.tcl]
set cases [file join $here cases]

# Shift from four ratios
# Ratios 1.8 and 2.4 at 0 and 100 C give a gain of 100 / 0.6 C per unit ratio,
# so a supply step of 0.0216 in the ratio moves the reading by 3.6 C.

test supply-known {a known ratio step gives its shift in degrees} -body {
    set result [supply::shift 1.8 2.4 2.0332 2.0548]
    list [format %.3f [dict get $result gain]] [format %.4f [dict get $result shift]]
} -result {166.667 3.6000}

test supply-both-orders {the shift is the same whichever supply reads higher} -body {
    set up [supply::shift 1.8 2.4 2.0332 2.0548]
    set down [supply::shift 1.8 2.4 2.0548 2.0332]
    expr {[dict get $up shift] == [dict get $down shift]}
} -result 1

test supply-gain-halves {twice the ratio step over temperature halves the shift} -body {
    set result [supply::shift 1.8 3.0 2.0332 2.0548]
    format %.4f [dict get $result shift]
} -result 1.8000

test supply-no-shift {equal ratios at both supplies give no shift} -body {
    dict get [supply::shift 1.8 2.4 2.05 2.05] shift
} -result 0.0

# Ratios that must fail

test supply-falling-ratio {a ratio that falls with temperature fails instead of giving a negative shift} -body {
    supply::shift 2.4 1.8 2.0332 2.0548
} -returnCodes error -match glob -result {*ratio falls*}

test supply-equal-trim-ratios {equal ratios at 0 and 100 C fail} -body {
    supply::shift 2.0 2.0 2.0332 2.0548
} -returnCodes error -match glob -result {*ratio falls*}

test supply-garbled-ratio {a ratio that is not a number fails} -body {
    supply::shift 1.8 2.4 2.03x2 2.0548
} -returnCodes error -match glob -result {*not a frequency ratio*}

test supply-zero-ratio {a zero ratio from a stopped ring fails} -body {
    supply::shift 1.8 2.4 0 2.0548
} -returnCodes error -match glob -result {*not a frequency ratio*}

# Ratio of a written clocks table, as each supply run measures it
# Six reference cycles at 1 MHz from 0.5 us, as sim::ratio takes them.

proc ratio_table {name stop {ptat 2.037e6}} {
    set path [file join [signals::folder supply/$name] clocks_$name.txt]
    signals::write_table $path $stop [list [signals::square 1e6 0.5e-6 $stop] [signals::square $ptat 0.1e-6 $stop]]
}

test supply-table-ratio {rings at 1 and 2.037 MHz give a ratio of 2.037 at 1 MHz} -body {
    lassign [sim::table_ratio [ratio_table known 8e-6] 0.6 6] ratio frequency
    list [near $ratio 2.037 1e-6] [near $frequency 1e6 1e-6]
} -result {1 1}

test supply-table-last-edge {a table that ends just after a reference edge still gives the ratio} -body {
    # The last reference edge crosses 0.6 V at 7.5025 us and no PTAT edge
    # follows it before the table ends.
    set path [ratio_table last_edge 7.504e-6]
    lassign [measure::clock_edges [measure::read_table $path 3] 0.6] reference_edges ptat_edges
    lassign [sim::table_ratio $path 0.6 6] ratio
    list [expr {[lindex $ptat_edges end] < [lindex $reference_edges end]}] [near $ratio 2.037 1e-6]
} -result {1 1}

test supply-table-short {a run with too few reference edges fails} -body {
    sim::table_ratio [ratio_table short 6e-6] 0.6 6
} -returnCodes error -match glob -result {*only 6 reference edges*8 needed*}

test supply-table-garbled {a garbled clocks table fails} -body {
    sim::table_ratio [file join $cases ring_clocks_garbled.txt] 0.6 6
} -returnCodes error -match glob -result {*not numeric*}

test supply-table-truncated {a truncated clocks table fails} -body {
    sim::table_ratio [file join $cases ring_clocks_truncated.txt] 0.6 6
} -returnCodes error -match glob -result {*has 2 columns, not 3*}

# Run length of sim::ratio
# A stand-in for ngspice writes the rings as square waves up to the deck's stop
# time, so the runs that sim::ratio asks for can be counted.

proc ratio_runs {reference_frequency} {
    set saved_environment [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [signals::folder supply/runs_$reference_frequency]
    set ::env(SIGNOFF_HEADER) [signals::write_text [file join $::env(SIGNOFF_DIR) header.spice] ".temp 27\n.param vdd=1.2\n"]
    set ::env(SIGNOFF_NETLIST) cells.spice
    set ::stops {}
    rename ::sim::run ::sim::run_ngspice
    proc ::sim::run {name text} {
        regexp -line {^tran 10n (\S+) 0 5n$} $text -> stop
        regexp -line {^wrdata (\S+) } $text -> path
        lappend ::stops [format %.3g $stop]
        signals::write_table $path $stop [list [signals::square $::frequency 0.5e-6 $stop] [signals::square [expr {2.037 * $::frequency}] 0.1e-6 $stop]]
        return ""
    }
    set ::frequency $reference_frequency
    try {
        lassign [sim::ratio runs 27 1.2] ratio
        return [list $::stops [near $ratio 2.037 1e-6]]
    } finally {
        rename ::sim::run {}
        rename ::sim::run_ngspice ::sim::run
        array unset ::env SIGNOFF_*
        array set ::env $saved_environment
    }
}

test supply-ratio-one-run {a reference ring at 1.5 MHz needs one short run} -body {
    ratio_runs 1.5e6
} -result {7.17e-06 1}

test supply-ratio-two-runs {a reference ring at 1 MHz needs the run for 0.8 MHz} -body {
    ratio_runs 1e6
} -result {{7.17e-06 1.05e-05} 1}

test supply-ratio-too-slow {a reference ring at 0.7 MHz fails after both runs} -body {
    ratio_runs 0.7e6
} -returnCodes error -match glob -result {*reference edges*8 needed*}

cleanupTests
