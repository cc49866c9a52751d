package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $here .. scripts conversion.tcl]
set cases [file join $here cases]

# eprint table of the count bits, one row at time 0 and one at the load
proc count_table {count {level ""}} {
    set lines [list "" "**** Results Data ****" "" "Time or Step"]
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        lappend lines "d_count$bit"
    }
    lappend lines "" "" "0.000000000e+00[string repeat {    0s} 12]"
    set row "5.070000000e-05"
    for {set bit 11} {$bit >= 0} {incr bit -1} {
        if {$level ne "" && $bit == 0} {
            append row "    $level"
        } else {
            append row "    [expr {($count >> $bit) & 1}]s"
        }
    }
    lappend lines $row "" "**** Messages ****" ""
    return [join $lines \n]
}

# Run folder of a conversion
# The reference ring runs at 1 MHz from 0.5 us, so done is its edge 50 at
# 50.5 us, and data_valid rises a quarter period later, when both rings stop.
proc conversion_run {name args} {
    set options [dict merge [list reference 1e6 ptat 2.037e6 valid 50.75e-6 stop_rings 50.75e-6 \
        stop 51e-6 count_text [count_table 261] swap 0] $args]
    dict with options {}
    set folder [signals::folder conversion/$name]
    set reference_corners [signals::square $reference 0.5e-6 $stop_rings]
    set ptat_corners [signals::square $ptat 0.2e-6 $stop_rings]
    if {$swap} {
        lassign [list $ptat_corners $reference_corners] reference_corners ptat_corners
    }
    signals::write_table [file join $folder clocks.txt] $stop \
        [list $reference_corners $ptat_corners [signals::step $valid]]
    signals::write_text [file join $folder count.txt] $count_text
    return $folder
}

proc conversion_log_case {name clocks_file} {
    set folder [signals::folder conversion/$name]
    file copy [file join $::cases $clocks_file] [file join $folder clocks.txt]
    signals::write_text [file join $folder count.txt] [count_table 261]
    return $folder
}

# Known figures

test conversion-known {rings at 1 and 2.037 MHz give the ratio, the expected count and its error} -body {
    set figures [conversion::figures [conversion_run known] 0.6]
    list [near [dict get $figures ratio] 2.037 1e-6] \
        [format %.3f [dict get $figures expected_count]] \
        [format %.3f [dict get $figures count_error]] \
        [near [dict get $figures fref_mhz] 1.0 1e-6] \
        [dict get $figures count]
} -result {1 260.736 0.264 1 261}

test conversion-double-ptat {a PTAT ring at twice the frequency reads twice the ratio} -body {
    set figures [conversion::figures [conversion_run double ptat 4.074e6 count_text [count_table 521]] 0.6]
    list [near [dict get $figures ratio] 4.074 1e-6] [format %.3f [dict get $figures count_error]]
} -result {1 0.472}

test conversion-swapped {swapped ring columns invert the ratio} -body {
    set figures [conversion::figures [conversion_run swapped swap 1] 0.6]
    near [dict get $figures ratio] [expr {1 / 2.037}] 1e-6
} -result 1

test conversion-count-error-sign {a count below the expected one gives the same error as one above} -body {
    set figures [conversion::figures [conversion_run below count_text [count_table 260]] 0.6]
    format %.3f [dict get $figures count_error]
} -result 0.736

test conversion-report {the report prints the figures that the bench reads} -body {
    conversion::report [conversion::figures [conversion_run report] 0.6]
} -output "count = 261\nratio = 2.037000\nexpected_count = 260.736\ncount_error = 0.264\nfref_mhz = 1.0000\n"

# Logs that must fail

test conversion-no-count {a count table without rows fails} -body {
    conversion::figures [conversion_run no_count count_text "Time or Step\n[join [lmap bit {11 10 9 8 7 6 5 4 3 2 1 0} {string cat d_count $bit}] \n]\n"] 0.6
} -returnCodes error -match glob -result {*has no rows*}

test conversion-unknown-bit {an unknown count bit fails} -body {
    conversion::figures [conversion_run unknown_bit count_text [count_table 261 Us]] 0.6
} -returnCodes error -match glob -result {*count bit 0 is Us*}

test conversion-missing-bit {a table without bit 11 fails} -body {
    set text [string map {"d_count11\n" ""} [count_table 261]]
    conversion::figures [conversion_run missing_bit count_text $text] 0.6
} -returnCodes error -match glob -result {*twelve count bits*}

test conversion-no-table {a missing count table fails} -body {
    set folder [conversion_run no_table]
    file delete [file join $folder count.txt]
    conversion::figures $folder 0.6
} -returnCodes error -match glob -result {*cannot read*count.txt*}

test conversion-count-bits {the bits read in their weights, 4095 included} -body {
    list [conversion::read_count [signals::write_text [file join [signals::folder conversion/bits_a] count.txt] [count_table 2730]]] \
        [conversion::read_count [signals::write_text [file join [signals::folder conversion/bits_b] count.txt] [count_table 4095]]]
} -result {2730 4095}

test conversion-garbled-clocks {a garbled clocks table fails} -body {
    conversion::figures [conversion_log_case garbled clocks_garbled.txt] 0.6
} -returnCodes error -match glob -result {*not numeric*}

test conversion-truncated-clocks {a truncated clocks table fails} -body {
    conversion::figures [conversion_log_case truncated clocks_truncated.txt] 0.6
} -returnCodes error -match glob -result {*columns, not 4*}

test conversion-three-columns {a table without data_valid fails} -body {
    set folder [signals::folder conversion/three_columns]
    signals::write_table [file join $folder clocks.txt] 51e-6 \
        [list [signals::square 1e6 0.5e-6 51e-6] [signals::square 2.037e6 0.2e-6 51e-6]]
    signals::write_text [file join $folder count.txt] [count_table 261]
    conversion::figures $folder 0.6
} -returnCodes error -match glob -result {*has 3 columns, not 4*}

test conversion-no-valid {a run in which data_valid never rises fails} -body {
    conversion::figures [conversion_run no_valid valid 60e-6] 0.6
} -returnCodes error -match glob -result {*data_valid rose 0 times*}

test conversion-valid-twice {data_valid rising twice fails} -body {
    set folder [signals::folder conversion/valid_twice]
    signals::write_table [file join $folder clocks.txt] 51e-6 [list \
        [signals::square 1e6 0.5e-6 50.75e-6] [signals::square 2.037e6 0.2e-6 50.75e-6] \
        {{0 0} {40e-6 0} {40.005e-6 1.2} {41e-6 1.2} {41.005e-6 0} {50.75e-6 0} {50.755e-6 1.2}}]
    signals::write_text [file join $folder count.txt] [count_table 261]
    conversion::figures $folder 0.6
} -returnCodes error -match glob -result {*data_valid rose 2 times*}

test conversion-short-run {too few reference edges before data_valid fail} -body {
    conversion::figures [conversion_run short valid 20.75e-6 stop_rings 20.75e-6 stop 21e-6] 0.6
} -returnCodes error -match glob -result {*only 21 reference edges*}

test conversion-late-valid {data_valid long after the rings stopped fails} -body {
    conversion::figures [conversion_run late stop_rings 45e-6] 0.6
} -returnCodes error -match glob -result {*more than one reference period*}

# Run cost

test conversion-cost {the rusage lines give CPU time, accepted points and iterations} -body {
    set path [signals::write_text [file join [signals::folder conversion/cost] run.log] \
        "Total analysis time (seconds) = 612.5\nTransient iterations = 2051234\nAccepted timepoints = 401234\n"]
    conversion::cost $path
} -result {cpu_s 612.5 accepted_points 401234 iterations 2051234}

test conversion-cost-missing {a log without rusage lines fails} -body {
    conversion::cost [signals::write_text [file join [signals::folder conversion/no_cost] run.log] "t_valid_us = 140\n"]
} -returnCodes error -match glob -result {*no rusage line for cpu_s*}

cleanupTests
