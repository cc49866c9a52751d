# Conversion figures from the clocks the controller saw and the count it left
#
# The window closes eight reference cycles before done, and done is the last
# reference edge before data_valid rises (the clk crossing takes a few 50 ns clk
# cycles, less than one reference period). We compare the count with 128 times the
# ratio over the last 32 reference cycles of the window, so a window that opens
# before the rings settle shows as a count error.

source [file join [file dirname [info script]] measure.tcl]

namespace eval ::conversion {
    variable window 128
    variable settled_cycles 32
    variable tail_cycles 8
}

# Count from the table that ngspice's eprint wrote of the controller's count bits
# The table lists d_count11 to d_count0 and one row a change, so the last row holds
# the count. A bit that is unknown or missing fails.
proc ::conversion::read_count {path} {
    set lines [split [measure::read_text $path conversion] \n]

    set bits {}
    set rows {}
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^d_count([0-9]+)$} $line -> bit]} {
            lappend bits $bit
        } elseif {[regexp {^[-+0-9.eE]+(\s+\S+)+$} $line]} {
            lappend rows $line
        }
    }
    if {[lsort -integer $bits] ne {0 1 2 3 4 5 6 7 8 9 10 11}} {
        error "conversion: $path does not list the twelve count bits"
    }
    if {[llength $rows] == 0} {
        error "conversion: $path has no rows"
    }

    set levels [lrange [lindex $rows end] 1 end]
    if {[llength $levels] != 12} {
        error "conversion: the last row of $path has [llength $levels] levels, not 12"
    }
    set count 0
    foreach bit $bits level $levels {
        switch -glob -- $level {
            0? { }
            1? { incr count [expr {1 << $bit}] }
            default { error "conversion: count bit $bit is $level in $path" }
        }
    }
    return $count
}

# Figures of one run folder with count.txt and clocks.txt (time, clk_ref, clk_ptat,
# data_valid), edges taken at level
proc ::conversion::figures {folder level} {
    variable window
    variable settled_cycles
    variable tail_cycles

    set count [read_count [file join $folder count.txt]]

    # edges
    set table [measure::read_table [file join $folder clocks.txt] 4]
    lassign [measure::clock_edges $table $level] reference_edges ptat_edges
    set valid_edges [measure::rising_edges [lindex $table 0] [lindex $table 3] $level]
    if {[llength $valid_edges] != 1} {
        error "conversion: data_valid rose [llength $valid_edges] times"
    }
    set t_valid [lindex $valid_edges 0]

    # window close edge
    set done_index -1
    foreach edge $reference_edges {
        if {$edge < $t_valid} { incr done_index }
    }
    set close_index [expr {$done_index - $tail_cycles}]
    if {$close_index < $settled_cycles} {
        error "conversion: only [expr {$done_index + 1}] reference edges before data_valid"
    }
    set close [lindex $reference_edges $close_index]
    set period [expr {[lindex $reference_edges $done_index] - [lindex $reference_edges [expr {$done_index - 1}]]}]
    if {$t_valid - [lindex $reference_edges $done_index] > $period} {
        error "conversion: data_valid came more than one reference period after the last edge"
    }

    set ratio [measure::ratio_over $reference_edges $ptat_edges $settled_cycles $close]
    set f_ref [measure::frequency $reference_edges [lindex $reference_edges [expr {$close_index - $settled_cycles}]] $close]
    return [dict create count $count ratio $ratio expected_count [expr {$window * $ratio}] \
        count_error [expr {abs($count - $window * $ratio)}] fref_mhz [expr {$f_ref / 1e6}]]
}

# Run cost from ngspice's rusage lines in run.log
proc ::conversion::cost {path} {
    set log [measure::read_text $path conversion]
    set cost {}
    foreach {key pattern} {
        cpu_s {Total analysis time \(seconds\) = (\S+)}
        accepted_points {Accepted timepoints = (\S+)}
        iterations {Transient iterations = (\S+)}
    } {
        if {![regexp -line "^$pattern\$" $log -> value] || ![string is double -strict $value]} {
            error "conversion: $path has no rusage line for $key"
        }
        dict set cost $key $value
    }
    return $cost
}

proc ::conversion::report {figures} {
    puts "count = [dict get $figures count]"
    puts "ratio = [format %.6f [dict get $figures ratio]]"
    puts "expected_count = [format %.3f [dict get $figures expected_count]]"
    puts "count_error = [format %.3f [dict get $figures count_error]]"
    puts "fref_mhz = [format %.4f [dict get $figures fref_mhz]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    conversion::report [conversion::figures $env(SIGNOFF_DIR) [expr {$env(SIGNOFF_VDD) / 2.0}]]
    dict for {key value} [conversion::cost [file join $env(SIGNOFF_DIR) run.log]] {
        puts "$key = $value"
    }
}
