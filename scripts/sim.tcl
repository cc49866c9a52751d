# ngspice runs for the command benches: the analog core at a chosen temperature and supply

source [file join [file dirname [info script]] measure.tcl]

namespace eval ::sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc ::sim::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sim: $name is not set; run this through signoff"
    }
    return $::env($name)
}

proc ::sim::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Step limit and extra options of the ratio runs
# The ratio runs take a tenth of the header's relative tolerance. At the header's
# own the ratio at slow_cold moved by a quarter of a percent when refined, about
# 0.5 C of supply shift. FENTHERM_NUMERICS=fine halves the step limit and takes
# a tenth again, for the numerical error of a figure (make numerics).
proc ::sim::numerics {} {
    set mode normal
    if {[info exists ::env(FENTHERM_NUMERICS)] && $::env(FENTHERM_NUMERICS) ne ""} {
        set mode $::env(FENTHERM_NUMERICS)
    }
    switch -- $mode {
        normal {
            set step 5n
            set scale 10.0
        }
        fine {
            set step 2.5n
            set scale 100.0
        }
        default {
            error "sim: FENTHERM_NUMERICS is $mode, not normal or fine"
        }
    }
    set text [read_file [environment SIGNOFF_HEADER]]
    if {![regexp -line {^\.options? .*\mreltol=(\S+)} $text -> reltol] || ![string is double -strict $reltol]} {
        error "sim: the header sets no reltol to refine"
    }
    return [list $step ".options reltol=[expr {$reltol / $scale}]"]
}

# Header with its temperature and supply replaced
proc ::sim::header {temperature vdd} {
    set text [read_file [environment SIGNOFF_HEADER]]
    if {![regsub -line {^\.temp .*$} $text ".temp $temperature" text]} {
        error "sim: the header has no .temp line"
    }
    if {![regsub -line {^\.param vdd=.*$} $text ".param vdd=$vdd" text]} {
        error "sim: the header has no vdd parameter"
    }
    return $text
}

# Run one deck in the bench folder; an ngspice error or a missing output fails
proc ::sim::run {name text} {
    variable root
    set folder [environment SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "sim: ngspice failed on $name, see $log"
    }
    set output [read_file $log]
    foreach pattern {{(?i)^error} {(?i)timestep too small} {(?i)no such vector}} {
        if {[regexp -line $pattern $output line]} {
            error "sim: $name: $line (see $log)"
        }
    }
    return $output
}

# The analog core with its ring outputs loaded by standard cells
# en is high from the start, so the operating point is the settled state of the
# generators and the ring biases. The .ic lines kick one node of each ring during
# that operating point, so both rings leave their balanced DC state at once.
proc ::sim::core_deck {temperature vdd control {extra ""}} {
    variable root
    return [join [list \
        "* Fentherm analog core at $temperature C and $vdd V" \
        [header $temperature $vdd] \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include [file join $root benches analog_core.inc]" \
        "ven en_drive 0 $vdd" \
        ".ic v(xdut.xring_ref.x1)=0 v(xdut.xring_ptat.x1)=0" \
        $extra \
        ".control" \
        {*}$control \
        ".endc" \
        ".end"] \n]
}

# CPU seconds of a run, from the line that rusage prints
proc ::sim::cost {name output} {
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)$} $output -> seconds]
        || ![string is double -strict $seconds]} {
        error "sim: $name printed no rusage line"
    }
    return $seconds
}

# Frequency ratio of the rings, started from the settled operating point
# The ratio is taken over the last `cycles` reference periods. The first run is
# long enough for a reference ring at 1.2 MHz. A slower ring leaves too few edges,
# and the run is repeated long enough for 0.8 MHz, the slowest that the
# specification accepts, so a ring slower still fails with too few edges. The
# 5 ns step limit keeps the stage ramps accurate (sim::numerics). The result is the ratio, the
# reference frequency and the CPU seconds of both runs.
proc ::sim::ratio {name temperature vdd {cycles 6} {extra ""}} {
    set table_file [file join [environment SIGNOFF_DIR] clocks_$name.txt]
    set cpu_seconds 0.0
    lassign [numerics] step options
    foreach slowest {1.2e6 0.8e6} {
        set stop [expr {0.5e-6 + ($cycles + 2) / $slowest}]
        set control [list "save clk_ref clk_ptat" "tran 10n $stop 0 $step" "set wr_singlescale" \
            "wrdata $table_file clk_ref clk_ptat" "rusage time"]
        set output [run $name [core_deck $temperature $vdd $control [join [list $extra $options] \n]]]
        set cpu_seconds [expr {$cpu_seconds + [cost $name $output]}]
        if {![catch {table_ratio $table_file [expr {$vdd / 2.0}] $cycles} result failure]} {
            return [list {*}$result $cpu_seconds]
        }
        if {[dict get $failure -errorcode] ne {SIM EDGES}} {
            return -options $failure $result
        }
    }
    return -options $failure $result
}

# Ratio and reference frequency of a clocks table (time, clk_ref, clk_ptat)
# The window ends at the last reference edge but one that a PTAT edge follows,
# which is the last but one whenever the PTAT ring is the faster. A core whose
# PTAT ring runs slower, as one with its ring biases swapped does, still gives
# its ratio, so a check on the ratio fails instead of the run.
proc ::sim::table_ratio {table_file level cycles} {
    set table [measure::read_table $table_file 3]
    lassign [measure::clock_edges $table $level] reference_edges ptat_edges
    set ends [window_ends $reference_edges $ptat_edges]
    if {[llength $ends] < $cycles + 1} {
        return -code error -errorcode {SIM EDGES} \
            "sim: only [expr {[llength $ends] + 1}] reference edges up to the last PTAT edge in $table_file, [expr {$cycles + 2}] needed"
    }

    set end [lindex $ends end]
    set ratio [measure::ratio_over $reference_edges $ptat_edges $cycles $end]
    set start [lindex $ends end-$cycles]
    set reference_frequency [measure::frequency $reference_edges $start $end]
    return [list $ratio $reference_frequency]
}

# Reference edges that can end a ratio window: all but the last, and each before
# the last PTAT edge
proc ::sim::window_ends {reference ptat} {
    if {![llength $ptat]} {
        return {}
    }
    set last [lindex $ptat end]
    return [lmap edge [lrange $reference 0 end-1] {
        if {$edge >= $last} break
        set edge
    }]
}

# Operating point values that a list of control lines echoes as "name = value"
# A plain op stops at some temperatures, with both rings balanced at mid-rail. The
# operating point of a short transient has the rings kicked by the .ic lines and
# converges, so the probes read the first point of a 10 ns run.
proc ::sim::op_values {name temperature vdd control} {
    set output [run $name [core_deck $temperature $vdd [list "tran 1n 10n" {*}$control]]]
    set values {}
    foreach {line key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set values $key $value
    }
    return $values
}

namespace eval ::sim {
    variable worker [file normalize [info script]]
}

# Frequency ratios of many runs, at most `jobs` of them at once
# Each entry of runs is {name temperature vdd}, and the result maps each name to
# what sim::ratio gives for it. Every run is sim::ratio in a tclsh of its own,
# so it keeps the retry and the checks of a single run. The worker reads only the
# environment, so a change made here to sim::root does not reach it. A failed run
# starts no further runs, and fails once the running ones are done.
proc ::sim::ratios {runs jobs {cycles 6} {extra ""}} {
    variable worker
    variable finished
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "sim: $jobs is not a count of parallel runs"
    }
    set waiting $runs
    set running [dict create]
    set results [dict create]
    set failures {}
    set finished {}

    while {[llength $waiting] || [dict size $running]} {
        # Start runs up to the count
        while {![llength $failures] && [llength $waiting] && [dict size $running] < $jobs} {
            set waiting [lassign $waiting run]
            lassign $run name temperature vdd
            set command [list [info nameofexecutable] $worker ratio $name $temperature $vdd $cycles $extra 2>@1]
            set channel [open |$command r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::sim::collect $channel]
            dict set running $channel $name
        }
        if {![dict size $running]} {
            break
        }

        # Wait for a run to end
        vwait ::sim::finished
        foreach {channel output} $finished {
            set name [dict get $running $channel]
            dict unset running $channel
            fconfigure $channel -blocking 1
            set status [catch {close $channel}]
            set output [string trim $output]
            if {$status || ![string is list $output] || [llength $output] != 3 || ![string is double -strict [lindex $output 0]]} {
                set reason [lindex [split $output \n] 0]
                if {$reason eq ""} {
                    set reason "no ratio printed"
                }
                lappend failures "sim: run $name failed, $reason"
            } else {
                dict set results $name $output
            }
        }
        set finished {}
    }

    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $results
}

# Output of a run's worker, kept until it ends
proc ::sim::collect {channel} {
    variable output
    append output($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend ::sim::finished $channel $output($channel)
        unset output($channel)
    }
}

# Worker for sim::ratios, one ratio run printed as sim::ratio returns it
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 6 || [lindex $::argv 0] ne "ratio"} {
        puts stderr "usage: tclsh sim.tcl ratio NAME TEMPERATURE VDD CYCLES EXTRA"
        exit 2
    }
    if {[catch {sim::ratio {*}[lrange $::argv 1 end]} result]} {
        puts stderr $result
        exit 1
    }
    puts $result
}
