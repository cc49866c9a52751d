package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts startup.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_case {name {ptat_design 0.9e-6} {reference_design 0.4e-6}} {
    startup::figures [file join $::cases $name] 12e-6 $ptat_design $reference_design 1.2
}

# Settled run
# Both traces are piecewise linear, so the band crossings are exact. PTAT crosses
# 0.891 uA at 19.467 us, the reference crosses 0.396 uA at 24.444 us.

test settled-ptat {PTAT settles 7.467 us after enable} -body {
    near [dict get [run_case startup_settled.txt] ptat_settle] 7.4667e-6 1e-9
} -result 1

test settled-reference {the reference settles 12.444 us after enable} -body {
    near [dict get [run_case startup_settled.txt] reference_settle] 12.4444e-6 1e-9
} -result 1

test settled-worst {the figure is the later of the two} -body {
    near [dict get [run_case startup_settled.txt] settle] 12.4444e-6 1e-9
} -result 1

test settled-mean {the window mean and drift of a flat end} -body {
    set figures [run_case startup_settled.txt]
    list [near [dict get $figures ptat_mean] 0.9e-6 1e-15] [dict get $figures ptat_drift] \
        [dict get $figures ptat_started] [dict get $figures st_high]
} -result {1 0.0 1 0}

test settled-design-high {a design value 4% above the settled current is not started} -body {
    set figures [run_case startup_settled.txt [expr {0.9e-6 * 1.04}]]
    list [dict get $figures ptat_started] [near [dict get $figures settle] 138e-6 1e-12]
} -result {0 1}

test settled-design-low {a design value 4% below the settled current is not started} -body {
    set figures [run_case startup_settled.txt 0.9e-6 [expr {0.4e-6 * 0.96}]]
    list [dict get $figures reference_started] [near [dict get $figures settle] 138e-6 1e-12]
} -result {0 1}

# Dead and unfinished start-up

test zero-fails {a flat zero trace is charged the whole run} -body {
    set figures [run_case startup_zero.txt]
    list [dict get $figures ptat_started] [dict get $figures reference_started] \
        [near [dict get $figures settle] 138e-6 1e-12]
} -result {0 0 1}

test st-high-fails {settled currents with st still high are charged the whole run} -body {
    set figures [run_case startup_st_high.txt]
    list [dict get $figures st_high] [near [dict get $figures settle] 138e-6 1e-12]
} -result {1 1}

# Drifting current
# PTAT rises 2% from 20 to 150 us. Its mean over the last 10 us is 0.9173 uA, 1.9% from
# its design value, and it changes 0.151% over that window. It stays inside 1% of that
# mean only from 78.75 us, which is 66.75 us after enable.

test drifting-settle {a drifting current settles late} -body {
    set figures [run_case startup_drifting.txt]
    list [dict get $figures ptat_started] [near [dict get $figures ptat_settle] 66.75e-6 1e-9] \
        [near [dict get $figures settle] 66.75e-6 1e-9]
} -result {1 1 1}

test drifting-drift {the drift over the last 10 us is printed} -body {
    set figures [run_case startup_drifting.txt]
    list [near [dict get $figures ptat_mean] [expr {0.9e-6 * (1 + 0.02 * 125 / 130.0)}] 1e-12] \
        [near [dict get $figures ptat_drift] 0.0015094 1e-6]
} -result {1 1}

# Broken logs

test garbled-fails {a garbled log fails} -body {
    run_case startup_garbled.txt
} -returnCodes error -match glob -result {*not numeric*}

test two-columns-fails {a log without the st column fails} -body {
    run_case startup_flat_zero.txt
} -returnCodes error -match glob -result {*has 2 columns, not 4*}

test missing-fails {a missing log fails} -body {
    run_case no_such_file.txt
} -returnCodes error -match glob -result {*cannot read*}

test short-fails {a log shorter than the window fails} -body {
    set path [makeFile "0 0 0 0\n5e-6 1e-7 1e-7 0\n" short.txt]
    startup::figures $path 0 1e-7 1e-7 1.2
} -returnCodes error -match glob -result {*shorter than*}

cleanupTests
