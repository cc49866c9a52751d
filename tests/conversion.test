package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $here .. scripts conversion.tcl]
set cases [file join $here cases]

# Run folder of a conversion
# The reference ring runs at 1 MHz from 0.5 us, so done is its edge 50 at
# 50.5 us, and data_valid rises a quarter period later, when both rings stop.
proc conversion_run {name args} {
    set options [dict merge {reference 1e6 ptat 2.037e6 valid 50.75e-6 stop_rings 50.75e-6
        stop 51e-6 log "count = 261\n" swap 0} $args]
    dict with options {}
    set folder [signals::folder conversion/$name]
    set reference_corners [signals::square $reference 0.5e-6 $stop_rings]
    set ptat_corners [signals::square $ptat 0.2e-6 $stop_rings]
    if {$swap} {
        lassign [list $ptat_corners $reference_corners] reference_corners ptat_corners
    }
    signals::write_table [file join $folder clocks.txt] $stop \
        [list $reference_corners $ptat_corners [signals::step $valid]]
    signals::write_text [file join $folder run.log] $log
    return $folder
}

proc conversion_log_case {name clocks_file} {
    set folder [signals::folder conversion/$name]
    file copy [file join $::cases $clocks_file] [file join $folder clocks.txt]
    signals::write_text [file join $folder run.log] "count = 261\n"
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
    set figures [conversion::figures [conversion_run double ptat 4.074e6 log "count = 521\n"] 0.6]
    list [near [dict get $figures ratio] 4.074 1e-6] [format %.3f [dict get $figures count_error]]
} -result {1 0.472}

test conversion-swapped {swapped ring columns invert the ratio} -body {
    set figures [conversion::figures [conversion_run swapped swap 1] 0.6]
    near [dict get $figures ratio] [expr {1 / 2.037}] 1e-6
} -result 1

test conversion-count-error-sign {a count below the expected one gives the same error as one above} -body {
    set figures [conversion::figures [conversion_run below log "count = 260.0\n"] 0.6]
    format %.3f [dict get $figures count_error]
} -result 0.736

test conversion-report {the report prints the figures that the bench reads} -body {
    conversion::report [conversion::figures [conversion_run report] 0.6]
} -output "ratio = 2.037000\nexpected_count = 260.736\ncount_error = 0.264\nfref_mhz = 1.0000\n"

# Logs that must fail

test conversion-no-count {a log without a count line fails} -body {
    conversion::figures [conversion_run no_count log "t_valid_us = 50.75\n"] 0.6
} -returnCodes error -match glob -result {*printed no count*}

test conversion-garbled-count {a garbled count fails} -body {
    conversion::figures [conversion_run garbled_count log "count = 26l\n"] 0.6
} -returnCodes error -match glob -result {*not a whole number*}

test conversion-fractional-count {a fractional count fails} -body {
    conversion::figures [conversion_run fractional_count log "count = 260.5\n"] 0.6
} -returnCodes error -match glob -result {*not a whole number*}

test conversion-no-log {a missing run.log fails} -body {
    set folder [conversion_run no_log]
    file delete [file join $folder run.log]
    conversion::figures $folder 0.6
} -returnCodes error -match glob -result {*cannot read*run.log*}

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
    signals::write_text [file join $folder run.log] "count = 261\n"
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
    signals::write_text [file join $folder run.log] "count = 261\n"
    conversion::figures $folder 0.6
} -returnCodes error -match glob -result {*data_valid rose 2 times*}

test conversion-short-run {too few reference edges before data_valid fail} -body {
    conversion::figures [conversion_run short valid 20.75e-6 stop_rings 20.75e-6 stop 21e-6] 0.6
} -returnCodes error -match glob -result {*only 21 reference edges*}

test conversion-late-valid {data_valid long after the rings stopped fails} -body {
    conversion::figures [conversion_run late stop_rings 45e-6] 0.6
} -returnCodes error -match glob -result {*more than one reference period*}

cleanupTests
