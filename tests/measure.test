package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts measure.tcl]
set cases [file join $here cases]

# Square wave of a given frequency with 5 ns edges, sampled every `step`
proc square {frequency duration step {phase 0.0} {high 1.2}} {
    set times {}
    set values {}
    set period [expr {1.0 / $frequency}]
    set edge 5e-9
    for {set time 0.0} {$time <= $duration} {set time [expr {$time + $step}]} {
        set position [expr {fmod($time + $phase * $period, $period)}]
        if {$position < $edge} {
            set value [expr {$high * $position / $edge}]
        } elseif {$position < $period / 2} {
            set value $high
        } elseif {$position < $period / 2 + $edge} {
            set value [expr {$high * (1 - ($position - $period / 2) / $edge)}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Frequency and edge count

test square-frequency {a 1.25 MHz square wave reads 1.25 MHz} -body {
    lassign [square 1.25e6 40e-6 1e-9] times values
    set edges [measure::rising_edges $times $values 0.6]
    near [measure::frequency $edges] 1.25e6 1e-4
} -result 1

test square-count {a 1.25 MHz square wave has 50 rising edges in 40 us} -body {
    lassign [square 1.25e6 40e-6 1e-9 0.25] times values
    llength [measure::rising_edges $times $values 0.6]
} -result 50

test square-half-frequency {half the frequency is not read as the same} -body {
    lassign [square 0.625e6 40e-6 1e-9] times values
    set edges [measure::rising_edges $times $values 0.6]
    near [measure::frequency $edges] 1.25e6 0.1
} -result 0

test falling-edges-ignored {an inverted wave gives the same frequency, shifted edges} -body {
    lassign [square 1.25e6 40e-6 1e-9] times values
    set inverted {}
    foreach value $values { lappend inverted [expr {1.2 - $value}] }
    set edges [measure::rising_edges $times $inverted 0.6]
    set first [lindex $edges 0]
    list [near [measure::frequency $edges] 1.25e6 1e-4] [near $first 402.5e-9 0.01]
} -result {1 1}

test too-few-edges {two edges give no frequency} -body {
    measure::frequency {1e-6 2e-6}
} -returnCodes error -match glob -result {*at least 3 needed*}

# Ratio of two clocks

test ratio-known {clocks at 1.0 and 2.037 MHz give a ratio of 2.037} -body {
    lassign [square 1.0e6 60e-6 1e-9] times reference
    lassign [square 2.037e6 60e-6 1e-9 0.3] times ptat
    set reference_edges [measure::rising_edges $times $reference 0.6]
    set ptat_edges [measure::rising_edges $times $ptat 0.6]
    near [measure::ratio_over $reference_edges $ptat_edges 32 55e-6] 2.037 1e-4
} -result 1

test ratio-swapped {swapped clocks invert the ratio} -body {
    lassign [square 1.0e6 60e-6 1e-9] times reference
    lassign [square 2.037e6 60e-6 1e-9 0.3] times ptat
    set reference_edges [measure::rising_edges $times $reference 0.6]
    set ptat_edges [measure::rising_edges $times $ptat 0.6]
    near [measure::ratio_over $ptat_edges $reference_edges 32 55e-6] [expr {1 / 2.037}] 1e-4
} -result 1

test ratio-count {128 cycles at a ratio of 2.037 hold 260.7 PTAT cycles} -body {
    lassign [square 1.0e6 140e-6 1e-9] times reference
    lassign [square 2.037e6 140e-6 1e-9 0.3] times ptat
    set reference_edges [measure::rising_edges $times $reference 0.6]
    set ptat_edges [measure::rising_edges $times $ptat 0.6]
    set ratio [measure::ratio_over $reference_edges $ptat_edges 128 135e-6]
    expr {abs(128 * $ratio - 260.736) < 0.05}
} -result 1

test ratio-short-run {a window longer than the run fails} -body {
    lassign [square 1.0e6 20e-6 1e-9] times reference
    lassign [square 2.0e6 20e-6 1e-9] times ptat
    measure::ratio_over [measure::rising_edges $times $reference 0.6] \
        [measure::rising_edges $times $ptat 0.6] 32 19e-6
} -returnCodes error -match glob -result {*cycles needed*}

test clock-edges {a clocks table gives the reference and PTAT edges in that order} -body {
    lassign [square 1.0e6 20e-6 1e-9] times reference
    lassign [square 2.0e6 20e-6 1e-9] times ptat
    lassign [measure::clock_edges [list $times $reference $ptat] 0.6] reference_edges ptat_edges
    list [llength $reference_edges] [llength $ptat_edges] [near [measure::frequency $ptat_edges] 2.0e6 1e-4]
} -result {20 40 1}

test clock-edges-short-table {a table without a PTAT column fails} -body {
    measure::clock_edges {{0 1e-9} {0 1.2}} 0.6
} -returnCodes error -match glob -result {*needs time, reference and PTAT columns*}

# Table files

test table-truncated {a truncated log fails} -body {
    measure::read_table [file join $cases clocks_truncated.txt]
} -returnCodes error -match glob -result {*columns, not 4*}

test table-garbled {a garbled log fails} -body {
    measure::read_table [file join $cases clocks_garbled.txt]
} -returnCodes error -match glob -result {*not numeric*}

test table-empty {an empty log fails} -body {
    measure::read_table [file join $cases empty.txt]
} -returnCodes error -match glob -result {*no data*}

test table-missing {a missing log fails} -body {
    measure::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {*cannot read*}

test table-columns {a table with other columns than asked fails} -body {
    measure::read_table [file join $cases startup_flat_zero.txt] 4
} -returnCodes error -match glob -result {*has 2 columns*}

# Worst value

test worst-both-orders {unequal values in both orders give the same worst} -body {
    list [measure::worst {-2.5 1.0 2.0}] [measure::worst {2.0 1.0 -2.5}]
} -result {-2.5 -2.5}

test worst-positive {the largest magnitude wins when it is positive} -body {
    list [measure::worst {0.5 -0.7 0.9}] [measure::worst {0.9 -0.7 0.5}]
} -result {0.9 0.9}

test worst-equal-magnitude {opposite values of equal magnitude give the same worst in both orders} -body {
    list [measure::worst {-2.5 1.0 2.5}] [measure::worst {2.5 1.0 -2.5}]
} -result {2.5 2.5}

# Two-point trim

test trim-linear {a ratio linear in temperature trims to zero error} -body {
    set pairs {}
    foreach temperature {-40 -20 0 20 40 60 80 100 120 125} {
        lappend pairs [list $temperature [expr {2.0 * ($temperature + 273.15) / 300.15}]]
    }
    set worst [measure::worst [lmap pair [measure::trim_error $pairs] {lindex $pair 1}]]
    expr {abs($worst) < 1e-9}
} -result 1

test trim-curved {a known bow gives its known error} -body {
    # ratio = a + b*T + c*T*(T-100) has zero error at 0 and 100 and c*T*(T-100)/b elsewhere
    set pairs {}
    foreach temperature {-40 0 50 100 125} {
        lappend pairs [list $temperature [expr {2.0 + 0.006 * $temperature + 1e-6 * $temperature * ($temperature - 100)}]]
    }
    set errors [measure::trim_error $pairs]
    list [format %.4f [lindex $errors 0 1]] [format %.4f [lindex $errors 2 1]] [format %.4f [lindex $errors 4 1]]
} -result {0.9333 -0.4167 0.5208}

test trim-missing-point {no ratio at a trim temperature fails} -body {
    measure::trim_error {{-40 1.5} {0 1.8} {125 2.6}}
} -returnCodes error -match glob -result {*trim temperature 100*}

# Settling time

test settle-exponential {an exponential settles to 1% after tau times ln 100} -body {
    set times {}
    set values {}
    for {set step 0} {$step <= 10000} {incr step} {
        set time [expr {$step * 10e-9}]
        lappend times $time
        lappend values [expr {$time < 10e-6 ? 0.0 : 0.4e-6 * (1 - exp(-($time - 10e-6) / 5e-6))}]
    }
    set settle [measure::settle_time $times $values 10e-6 0.01 0.4e-6]
    expr {abs($settle - 5e-6 * log(100)) < 50e-9}
} -result 1

test settle-flat-zero {a flat zero start-up trace fails} -body {
    set table [measure::read_table [file join $cases startup_flat_zero.txt] 2]
    measure::settle_time [lindex $table 0] [lindex $table 1] 10e-6 0.01 0.4e-6
} -returnCodes error -match glob -result {*not within 10% of the design value*}

test settle-wrong-level {a trace that settles at twice its design value fails} -body {
    measure::settle_time {0 1e-5 2e-5 3e-5} {0 0.8e-6 0.8e-6 0.8e-6} 0 0.01 0.4e-6
} -returnCodes error -match glob -result {*not within 10%*}

cleanupTests
