package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sim.tcl]
set cases [file join $here cases]

# Run with FENTHERM_NUMERICS and SIGNOFF_HEADER set, and both restored after
proc with_numerics {mode header script} {
    set saved [array get ::env FENTHERM_NUMERICS]
    lappend saved {*}[array get ::env SIGNOFF_HEADER]
    if {$mode eq ""} {
        unset -nocomplain ::env(FENTHERM_NUMERICS)
    } else {
        set ::env(FENTHERM_NUMERICS) $mode
    }
    set ::env(SIGNOFF_HEADER) $header
    set status [catch {uplevel 1 $script} result]
    unset -nocomplain ::env(FENTHERM_NUMERICS) ::env(SIGNOFF_HEADER)
    array set ::env $saved
    return -code $status $result
}

# Numerics of the ratio runs

test sim-numerics-normal {without the variable, the runs keep a 5 ns step limit and take a tenth of the header's tolerance} -body {
    with_numerics "" [file join $cases sim_header.sp] { sim::numerics }
} -result {5n {.options reltol=1e-5}}

test sim-numerics-fine {fine halves the step limit and takes a hundredth of the header's tolerance} -body {
    with_numerics fine [file join $cases sim_header.sp] { sim::numerics }
} -result {2.5n {.options reltol=1e-6}}

test sim-numerics-unknown {an unknown mode fails} -body {
    with_numerics coarse [file join $cases sim_header.sp] { sim::numerics }
} -returnCodes error -result {sim: FENTHERM_NUMERICS is coarse, not normal or fine}

test sim-numerics-no-reltol {fine fails on a header that sets no tolerance} -body {
    with_numerics fine [file join $cases sim_header_no_reltol.sp] { sim::numerics }
} -returnCodes error -result {sim: the header sets no reltol to refine}

test sim-numerics-no-reltol-normal {the normal runs fail on a header that sets no tolerance too} -body {
    with_numerics "" [file join $cases sim_header_no_reltol.sp] { sim::numerics }
} -returnCodes error -result {sim: the header sets no reltol to refine}

# Retry of a slow ring

# Run sim::ratio with the deck, run and table steps replaced, and the originals restored after
proc with_stubbed_runs {script} {
    set names {core_deck run table_ratio}
    foreach name $names {
        rename ::sim::$name ::sim::saved_$name
    }
    set ::decks {}
    set ::tables 0
    proc ::sim::core_deck {temperature vdd control {extra ""}} {
        lappend ::decks [lindex [split [string trim $extra] \n] end]
        return deck
    }
    proc ::sim::run {name deck} {
        return "Total analysis time (seconds) = 2.5"
    }
    proc ::sim::table_ratio {table_file level cycles} {
        if {[incr ::tables] == 1} {
            return -code error -errorcode {SIM EDGES} "sim: only 7 reference edges"
        }
        return {2.0 0.9e6}
    }
    set status [catch {uplevel 1 $script} result]
    foreach name $names {
        rename ::sim::$name {}
        rename ::sim::saved_$name ::sim::$name
    }
    return -code $status $result
}

test sim-ratio-retry-options {the longer run of a slow ring keeps the tolerance of the first} -body {
    with_numerics fine [file join $cases sim_header.sp] {
        with_stubbed_runs {
            set ::env(SIGNOFF_DIR) [makeDirectory retry]
            list [sim::ratio t125_1v32 125 1.32] $::decks
        }
    }
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -result {{2.0 0.9e6 5.0} {{.options reltol=1e-6} {.options reltol=1e-6}}}

# Window of a ratio
# Reference edges every microsecond from 1 to 10 us. A PTAT ring that runs slower
# leaves no PTAT edge after the ninth reference edge.

proc edges {first step last} {
    set edges {}
    for {set time $first} {$time <= $last + 1e-9} {set time [expr {$time + $step}]} {
        lappend edges [expr {$time * 1e-6}]
    }
    return $edges
}

test sim-window-ends-faster_ptat {a faster PTAT ring ends the window one reference edge before the last} -body {
    set reference [edges 1 1 10]
    set ptat [edges 0.2 0.45 10.3]
    set ends [sim::window_ends $reference $ptat]
    list [llength $ends] [expr {[lindex $ends end] == [lindex $reference end-1]}] \
        [format %.4f [measure::ratio_over $reference $ptat 6 [lindex $ends end]]]
} -result {9 1 2.2222}

test sim-window-ends-slower_ptat {a PTAT ring at half the reference frequency gives its ratio} -body {
    set reference [edges 1 1 10]
    set ptat [edges 0.5 2 8.5]
    set ends [sim::window_ends $reference $ptat]
    list [llength $ends] [format %.4f [measure::ratio_over $reference $ptat 6 [lindex $ends end]]]
} -result {8 0.5000}

test sim-window-ends-no_ptat {a PTAT ring with no edge leaves no window} -body {
    sim::window_ends [edges 1 1 10] {}
} -result {}

cleanupTests
