package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $here .. scripts spread.tcl]
set cases [file join $here cases]

# Design line typed out again from the current ratio 2 * 21 V(R_P) / (5 vref),
# with V(R_P) a number of UT at 27 C, in ratio per kelvin
proc design_slope {vref} {
    expr {2.0 * $design::units_reference * (1.380649e-23 / 1.602176634e-19) * [design::ptat_ratio 27]
          / ($design::units_ptat * $vref)}
}

# Clocks of a sample that reads a given temperature on the design line, with a
# 1 MHz reference that last rises at 7.5 us and a table that ends at stop
proc spread_clocks {name reading {stop 8e-6} {swap 0}} {
    set ratio [expr {[design_slope 0.3] * ($reading + 273.15)}]
    set reference [signals::square 1e6 0.5e-6 $stop]
    set ptat [signals::square [expr {1e6 * $ratio}] 0.1e-6 $stop]
    if {$swap} {
        lassign [list $ptat $reference] reference ptat
    }
    set path [file join [signals::folder spread/$name] clocks.txt]
    signals::write_table $path $stop [list $reference $ptat]
}

# Known figures

test spread-slope {the design line is 2 * 21 UT ln-units / (5 vref) per kelvin, and halves with twice vref} -body {
    list [near [spread::slope 0.3] [design_slope 0.3] 1e-9] \
        [near [spread::slope 0.6] [expr {[spread::slope 0.3] / 2}] 1e-9]
} -result {1 1}

test spread-known {a sample on the design line at 27 C reads 27 C with no error} -body {
    set figures [spread::figures [spread_clocks known 27.0] 0.6 0.3 27]
    list [near [dict get $figures ratio] [expr {[design_slope 0.3] * 300.15}] 1e-6] \
        [format %.3f [dict get $figures reading_degc]] [expr {abs([dict get $figures error_degc]) < 1e-6}]
} -result {1 27.000 1}

test spread-error-sign {a sample reading 3 C high gives +3, one reading 3 C low gives -3} -body {
    set high [spread::figures [spread_clocks high 30.0] 0.6 0.3 27]
    set low [spread::figures [spread_clocks low 24.0] 0.6 0.3 27]
    list [format %.3f [dict get $high error_degc]] [format %.3f [dict get $low error_degc]]
} -result {3.000 -3.000}

test spread-swapped {swapped ring columns invert the ratio} -body {
    set figures [spread::figures [spread_clocks swapped 27.0 8e-6 1] 0.6 0.3 27]
    near [dict get $figures ratio] [expr {1 / ([design_slope 0.3] * 300.15)}] 1e-6
} -result 1

test spread-last-edge {a table that ends just after a reference edge still gives the ratio} -body {
    # The last reference edge crosses 0.6 V at 7.5025 us and no PTAT edge
    # follows it, so a window ending on it would have no PTAT edge to close on.
    set path [spread_clocks last_edge 27.0 7.504e-6]
    lassign [measure::clock_edges [measure::read_table $path 3] 0.6] reference_edges ptat_edges
    list [expr {[lindex $ptat_edges end] < [lindex $reference_edges end]}] \
        [near [spread::ratio $path 0.6] [expr {[design_slope 0.3] * 300.15}] 1e-6]
} -result {1 1}

test spread-report {the report prints the figures that the bench reads} -body {
    spread::report [spread::figures [spread_clocks report 27.0] 0.6 0.3 27]
} -match regexp -output {^ratio = 2\.17\d+\nreading_degc = 27\.000\nerror_degc = 0\.000\n$}

# Logs that must fail

test spread-garbled {a garbled clocks table fails} -body {
    spread::figures [file join $cases ring_clocks_garbled.txt] 0.6 0.3 27
} -returnCodes error -match glob -result {*not numeric*}

test spread-truncated {a truncated clocks table fails} -body {
    spread::figures [file join $cases ring_clocks_truncated.txt] 0.6 0.3 27
} -returnCodes error -match glob -result {*has 2 columns, not 3*}

test spread-missing {a missing clocks table fails} -body {
    spread::figures [file join $cases no_such_clocks.txt] 0.6 0.3 27
} -returnCodes error -match glob -result {*cannot read*}

test spread-short {a table with too few reference edges fails} -body {
    spread::figures [spread_clocks short 27.0 4e-6] 0.6 0.3 27
} -returnCodes error -match glob -result {*only 4 reference edges*}

cleanupTests
