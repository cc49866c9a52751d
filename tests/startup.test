package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts startup.tcl]
source [file join $here signals.tcl]
set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc run_case {name {ptat_design 0.9e-6} {reference_design 0.4e-6}} {
    startup::figures [file join $::cases $name] 12e-6 $ptat_design $reference_design 1.2
}

# Settled run
# Both traces are piecewise linear. The raw PTAT trace crosses 0.891 uA at
# 19.467 us and the reference crosses 0.396 uA at 24.444 us, and the 2 us moving
# average crosses a little later.

# The settling times are those of the 2 us moving average, worked out again at a
# 0.1 ns grid outside the script.
test settled-ptat {PTAT settles 8.510 us after enable} -body {
    near [dict get [run_case startup_settled.txt] ptat_settle] 8.51002e-6 1e-6
} -result 1

test settled-reference {the reference settles 13.500 us after enable} -body {
    near [dict get [run_case startup_settled.txt] reference_settle] 13.5e-6 1e-6
} -result 1

test settled-worst {the figure is the later of the two} -body {
    near [dict get [run_case startup_settled.txt] settle] 13.5e-6 1e-6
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
    list [dict get $figures ptat_started] [near [dict get $figures ptat_settle] 67.75e-6 1e-6] \
        [near [dict get $figures settle] 67.75e-6 1e-6]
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

# Ripple from the rings
# PTAT ramps to 0.9 uA from 12 to 16 us and then carries a 3% ripple at 1.5 MHz,
# the reference ramps to 0.4 uA from 12 to 14 us. The raw PTAT trace leaves the
# 1% band until the end of the run, while its 2 us average settles 5.555 us after
# enable, and the reference 3.717 us after (worked out at a 0.1 ns grid outside
# the script).
proc ripple_case {} {
    set folder [signals::folder startup/ripple]
    set path [file join $folder currents.txt]
    set channel [open $path w]
    set pi [expr {acos(-1)}]
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 20e-9}]
        if {$t < 12e-6} {
            set ptat 0.0
        } elseif {$t < 16e-6} {
            set ptat [expr {0.9e-6 * ($t - 12e-6) / 4e-6}]
        } else {
            set ptat [expr {0.9e-6 * (1 + 0.03 * sin(2 * $pi * 1.5e6 * ($t - 16e-6)))}]
        }
        set reference [expr {$t < 12e-6 ? 0.0 : ($t < 14e-6 ? 0.4e-6 * ($t - 12e-6) / 2e-6 : 0.4e-6)}]
        set st [expr {$t > 12e-6 && $t < 13e-6 ? 1.2 : 0.0}]
        puts $channel [format "%.6e %.6e %.6e %.6e" $t $ptat $reference $st]
    }
    close $channel
    return [startup::figures $path 12e-6 0.9e-6 0.4e-6 1.2]
}

test ripple-settles {a current with a 3% ripple at 1.5 MHz settles on its average} -body {
    set figures [ripple_case]
    list [near [dict get $figures ptat_settle] 5.55505e-6 1e-4] \
        [near [dict get $figures reference_settle] 3.71716e-6 1e-4]
} -result {1 1}

cleanupTests
