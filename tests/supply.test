package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $here .. scripts supply.tcl]
set cases [file join $here cases]

# Run names

test supply-tag {a run is named by its temperature and supply} -body {
    list [supply::tag 27 1.08] [supply::tag -40 1.2] [supply::tag 125 1.32]
} -result {t27_1v08 tm40_1v20 t125_1v32}

test supply-runs {the trim pair and five supplies at three temperatures make seventeen runs} -body {
    set runs [supply::runs]
    list [llength $runs] [lrange $runs 0 2] [lindex $runs end]
} -result {17 {{t0_1v20 0 1.20} {t100_1v20 100 1.20} {t27_1v08 27 1.08}} {t125_1v32 125 1.32}}

# Gain and shift
# Ratios 1.8 and 2.4 at 0 and 100 C give a gain of 100 / 0.6 C per unit ratio,
# so a supply step of 0.0216 in the ratio moves the reading by 3.6 C.

test supply-known {a known ratio step gives its shift in degrees} -body {
    set gain [supply::gain 1.8 2.4]
    list [format %.3f $gain] [format %.4f [supply::shift $gain {2.0332 2.0548}]]
} -result {166.667 3.6000}

test supply-both-orders {the shift is the same whichever supply reads higher} -body {
    set gain [supply::gain 1.8 2.4]
    expr {[supply::shift $gain {2.0332 2.0548}] == [supply::shift $gain {2.0548 2.0332}]}
} -result 1

test supply-five-supplies {the shift is the largest minus the smallest reading, not the ends} -body {
    format %.4f [supply::shift [supply::gain 1.8 2.4] {2.0400 2.0500 2.0548 2.0500 2.0332}]
} -result 3.6000

test supply-gain-halves {twice the ratio step over temperature halves the shift} -body {
    format %.4f [supply::shift [supply::gain 1.8 3.0] {2.0332 2.0548}]
} -result 1.8000

test supply-no-shift {equal ratios at every supply give no shift} -body {
    supply::shift [supply::gain 1.8 2.4] {2.05 2.05 2.05 2.05 2.05}
} -result 0.0

# Ratios that must fail

test supply-falling-ratio {a ratio that falls with temperature fails instead of giving a negative shift} -body {
    supply::gain 2.4 1.8
} -returnCodes error -match glob -result {*ratio falls*}

test supply-equal-trim-ratios {equal ratios at 0 and 100 C fail} -body {
    supply::gain 2.0 2.0
} -returnCodes error -match glob -result {*ratio falls*}

test supply-garbled-trim-ratio {a trim ratio that is not a number fails} -body {
    supply::gain 1.8 2.4x
} -returnCodes error -match glob -result {*not a frequency ratio*}

test supply-garbled-ratio {a ratio that is not a number fails} -body {
    supply::shift 166.7 {2.0332 2.03x2 2.0548}
} -returnCodes error -match glob -result {*not a frequency ratio*}

test supply-zero-ratio {a zero ratio from a stopped ring fails} -body {
    supply::shift 166.7 {2.0332 0 2.0548}
} -returnCodes error -match glob -result {*not a frequency ratio*}

test supply-one-supply {a single supply gives no shift and fails} -body {
    supply::shift 166.7 {2.0332}
} -returnCodes error -match glob -result {*two supplies or more*}

# Figures of a whole set of ratios
# The ratio 2 + T/250 + (vdd - 1.2)(0.1 + T/1000) gives a gain of 250 C per unit
# ratio and a shift of 6 + 0.06 T over 1.08 to 1.32 V.

proc model_ratio {temperature vdd} {
    expr {2 + $temperature / 250.0 + ($vdd - 1.2) * (0.1 + $temperature / 1000.0)}
}

proc model_ratios {} {
    set ratios [dict create]
    foreach run [supply::runs] {
        lassign $run name temperature vdd
        dict set ratios $name [model_ratio $temperature $vdd]
    }
    return $ratios
}

test supply-figures {the model ratios give their gain and the shift at each temperature} -body {
    set figures [supply::figures [model_ratios]]
    lmap name {gain_degc_per_ratio shift_degc shift_cold_degc shift_hot_degc shift_extremes_degc} {
        dict get $figures $name
    }
} -result {250.000 7.620 3.600 13.500 13.500}

test supply-figures-every-ratio {every ratio is printed, the trim pair first and the shifts last} -body {
    set names [dict keys [supply::figures [model_ratios]]]
    list [llength $names] [lrange $names 0 3] [lindex $names 7] [lrange $names end-3 end]
} -result {22 {ratio_t0_1v20 ratio_t100_1v20 gain_degc_per_ratio ratio_t27_1v08} ratio_t27_1v32 {shift_degc shift_cold_degc shift_hot_degc shift_extremes_degc}}

test supply-figures-cold-worst {a cold shift larger than the hot one is the extremes figure} -body {
    set ratios [model_ratios]
    dict set ratios tm40_1v14 [expr {[dict get $ratios tm40_1v14] + 0.1}]
    set figures [supply::figures $ratios]
    list [dict get $figures shift_cold_degc] [dict get $figures shift_extremes_degc]
} -result {25.900 25.900}

test supply-figures-missing-run {a missing run fails} -body {
    supply::figures [dict remove [model_ratios] t125_1v26]
} -returnCodes error -match glob -result {*t125_1v26*}

# Count of parallel runs

proc with_jobs {value script} {
    set saved [array get ::env SUPPLY_JOBS]
    array unset ::env SUPPLY_JOBS
    if {$value ne "unset"} {
        set ::env(SUPPLY_JOBS) $value
    }
    try {
        uplevel 1 $script
    } finally {
        array unset ::env SUPPLY_JOBS
        array set ::env $saved
    }
}

test supply-jobs-default {four runs at once unless SUPPLY_JOBS is set} -body {
    list [with_jobs unset {supply::jobs}] [with_jobs "" {supply::jobs}] [with_jobs 2 {supply::jobs}]
} -result {4 4 2}

test supply-jobs-zero {SUPPLY_JOBS of zero fails} -body {
    with_jobs 0 {supply::jobs}
} -returnCodes error -match glob -result {*not a count*}

test supply-jobs-word {SUPPLY_JOBS that is not a number fails} -body {
    with_jobs four {supply::jobs}
} -returnCodes error -match glob -result {*not a count*}

test supply-jobs-pool {sim::ratios refuses a count below one} -body {
    sim::ratios {{t27_1v08 27 1.08}} 0
} -returnCodes error -match glob -result {*not a count of parallel runs*}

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

# Run length and cost of sim::ratio
# A stand-in for ngspice writes the rings as square waves up to the deck's stop
# time, so the runs that sim::ratio asks for can be counted, and its log gives
# each run 2.5 s of CPU.

proc ratio_runs {reference_frequency {log "Total analysis time (seconds) = 2.5"}} {
    set saved_environment [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) [signals::folder supply/runs_$reference_frequency]
    set ::env(SIGNOFF_HEADER) [signals::write_text [file join $::env(SIGNOFF_DIR) header.spice] ".option seed=1 method=trap reltol=1e-4 rshunt=1e12 klu\n.temp 27\n.param vdd=1.2\n"]
    set ::env(SIGNOFF_NETLIST) cells.spice
    set ::stops {}
    set ::log $log
    rename ::sim::run ::sim::run_ngspice
    proc ::sim::run {name text} {
        regexp -line {^tran 10n (\S+) 0 5n$} $text -> stop
        regexp -line {^wrdata (\S+) } $text -> path
        lappend ::stops [format %.3g $stop]
        signals::write_table $path $stop [list [signals::square $::frequency 0.5e-6 $stop] [signals::square [expr {2.037 * $::frequency}] 0.1e-6 $stop]]
        return $::log
    }
    set ::frequency $reference_frequency
    try {
        lassign [sim::ratio runs 27 1.2] ratio frequency cpu_seconds
        return [list $::stops [near $ratio 2.037 1e-6] $cpu_seconds]
    } finally {
        rename ::sim::run {}
        rename ::sim::run_ngspice ::sim::run
        array unset ::env SIGNOFF_*
        array set ::env $saved_environment
    }
}

test supply-ratio-one-run {a reference ring at 1.5 MHz needs one short run} -body {
    ratio_runs 1.5e6
} -result {7.17e-06 1 2.5}

test supply-ratio-two-runs {a reference ring at 1 MHz needs the run for 0.8 MHz, and both runs count in the cost} -body {
    ratio_runs 1e6
} -result {{7.17e-06 1.05e-05} 1 5.0}

test supply-ratio-too-slow {a reference ring at 0.7 MHz fails after both runs} -body {
    ratio_runs 0.7e6
} -returnCodes error -match glob -result {*reference edges*8 needed*}

test supply-ratio-no-rusage {a run whose log has no rusage line fails} -body {
    ratio_runs 1.5e6 "Total elapsed time (seconds) = 2.6"
} -returnCodes error -match glob -result {*runs printed no rusage line*}

test supply-ratio-garbled-rusage {a rusage line that is not a number fails} -body {
    ratio_runs 1.5e6 "Total analysis time (seconds) = 2.5s"
} -returnCodes error -match glob -result {*runs printed no rusage line*}

# Parallel runs through sim::ratios
# A stand-in for ngspice on the PATH writes the model ratio above, and each run
# goes through a worker tclsh and sim::ratio as in the bench.

proc with_stand_in {folder_name script} {
    set saved_environment [array get ::env SIGNOFF_*]
    lappend saved_environment {*}[array get ::env SUPPLY_FAKE_*] PATH $::env(PATH)
    set folder [signals::folder supply/$folder_name]
    set bin [file join $folder bin]
    file mkdir $bin
    set stand_in [file join $::cases supply_ngspice.tcl]
    signals::write_text [file join $bin ngspice] "#!/bin/sh\nexec [info nameofexecutable] $stand_in \"\$@\"\n"
    file attributes [file join $bin ngspice] -permissions 0755
    set ::env(PATH) $bin:$::env(PATH)
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [signals::write_text [file join $folder header.spice] ".option seed=1 method=trap reltol=1e-4 rshunt=1e12 klu\n.temp 27\n.param vdd=1.2\n"]
    set ::env(SIGNOFF_NETLIST) cells.spice
    try {
        uplevel 1 $script
    } finally {
        array unset ::env SIGNOFF_*
        array unset ::env SUPPLY_FAKE_*
        array set ::env $saved_environment
    }
}

proc five_runs {} {
    lmap vdd {1.08 1.14 1.20 1.26 1.32} {list [supply::tag 27 $vdd] 27 $vdd}
}

test supply-parallel-ratios {parallel runs give each run its own ratio and reference frequency} -body {
    with_stand_in ratios {
        set results [sim::ratios [five_runs] 2]
    }
    lmap run [five_runs] {
        lassign $run name temperature vdd
        lassign [dict get $results $name] ratio frequency cpu_seconds
        list $name [near $ratio [model_ratio $temperature $vdd] 1e-6] [near $frequency 1.5e6 1e-6] $cpu_seconds
    }
} -result {{t27_1v08 1 1 0.5} {t27_1v14 1 1 0.5} {t27_1v20 1 1 0.5} {t27_1v26 1 1 0.5} {t27_1v32 1 1 0.5}}

test supply-parallel-count {no more runs go at once than the count} -body {
    with_stand_in count {
        set busy [file join $::env(SIGNOFF_DIR) busy]
        file mkdir $busy
        set ::env(SUPPLY_FAKE_BUSY) $busy
        sim::ratios [five_runs] 2
        set channel [open [file join $busy counts.txt]]
        set counts [split [string trim [read $channel]] \n]
        close $channel
    }
    list [llength $counts] [tcl::mathfunc::max {*}$counts]
} -result {5 2}

test supply-parallel-failure {a failed run fails the whole set and names the run} -body {
    with_stand_in failure {
        set ::env(SUPPLY_FAKE_FAIL) t27_1v14
        sim::ratios [five_runs] 2
    }
} -returnCodes error -match glob -result {sim: run t27_1v14 failed, *ngspice failed on t27_1v14*}

test supply-parallel-failure-stops {a failed run starts no further runs} -body {
    with_stand_in failure_stops {
        set ::env(SUPPLY_FAKE_FAIL) t27_1v08
        catch {sim::ratios [five_runs] 1}
        lsort [glob -tails -directory $::env(SIGNOFF_DIR) *.sp]
    }
} -result t27_1v08.sp

test supply-parallel-bench {the whole bench through the stand-in gives the model's shifts and the cost of its runs} -body {
    with_stand_in bench {
        set results [sim::ratios [supply::runs] 4]
    }
    set figures [supply::figures [dict map {name result} $results {lindex $result 0}]]
    list {*}[lmap name {gain_degc_per_ratio shift_degc shift_cold_degc shift_hot_degc shift_extremes_degc} {
        dict get $figures $name
    }] [supply::cost $results]
} -result {250.000 7.620 3.600 13.500 13.500 8.5}

test supply-bench-exit {a failed run makes the bench exit with an error and print no figure} -body {
    with_stand_in exit {
        set ::env(SUPPLY_FAKE_FAIL) t125_1v14
        set status [catch {exec [info nameofexecutable] [file join $::here .. scripts supply.tcl] 2>@1} output]
    }
    list $status [regexp -line {^\w+ = } $output] [string match "*run t125_1v14 failed*" $output]
} -result {1 0 1}

test supply-bench-figures {the bench prints its figures and its cost through the stand-in} -body {
    with_stand_in figures {
        set output [exec [info nameofexecutable] [file join $::here .. scripts supply.tcl]]
    }
    lmap line [lrange [split $output \n] end-4 end] {lindex [split $line " "] 0}
} -result {shift_degc shift_cold_degc shift_hot_degc shift_extremes_degc cpu_s}

cleanupTests
