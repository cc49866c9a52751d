# Measurements on ngspice tables: edges, frequencies, ratios, trim error, settling

package require Tcl 8.6
package provide fentherm::measure 1.0

namespace eval ::measure {
    namespace export read_text read_table rising_edges clock_edges frequency ratio_over trim_error worst settle_time

    # A number as ngspice and the benches print it
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Whole text of a file that a bench wrote; a missing file fails with the reader's name
proc ::measure::read_text {path who} {
    if {![file readable $path]} {
        error "$who: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Table reading
# wrdata writes one row a time point and two columns (time, value) a vector. Every
# row must have the same number of numeric columns, or the file is rejected.
proc ::measure::read_table {path {columns 0}} {
    set text [measure::read_text $path measure]

    set rows {}
    set width 0
    variable number
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            if {![regexp $number $field]} {
                error "measure: $path line $line_number is not numeric: $line"
            }
        }
        if {$width == 0} {
            set width [llength $fields]
        } elseif {[llength $fields] != $width} {
            error "measure: $path line $line_number has [llength $fields] columns, not $width"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "measure: $path holds no data"
    }
    if {$columns > 0 && $width != $columns} {
        error "measure: $path has $width columns, not $columns"
    }

    set table {}
    for {set column 0} {$column < $width} {incr column} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        lappend table $values
    }

    set previous -Inf
    foreach time [lindex $table 0] {
        if {$time < $previous} {
            error "measure: $path has time running backwards at $time"
        }
        set previous $time
    }
    return $table
}

# Rising edges
# Each edge is the linear interpolation of the crossing of level between two samples.
proc ::measure::rising_edges {times values level} {
    if {[llength $times] != [llength $values]} {
        error "measure: times and values differ in length"
    }
    set edges {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$last_value < $level && $value >= $level} {
            set fraction [expr {($level - $last_value) / double($value - $last_value)}]
            lappend edges [expr {$last_time + $fraction * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $edges
}

# Ring edges of a clocks table
# The table holds time, the reference ring and the PTAT ring in its first three
# columns. Any further columns are left to the caller.
proc ::measure::clock_edges {table level} {
    if {[llength $table] < 3} {
        error "measure: a clocks table needs time, reference and PTAT columns, not [llength $table]"
    }
    lassign $table times reference ptat
    return [list [rising_edges $times $reference $level] [rising_edges $times $ptat $level]]
}

# Frequency
# Taken from the first and last rising edge inside [from, to], so that it is exact
# for a whole number of periods and needs no edge count at the window ends.
proc ::measure::frequency {edges {from -Inf} {to Inf}} {
    set inside {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 3} {
        error "measure: [llength $inside] rising edges between $from and $to, at least 3 needed"
    }
    set periods [expr {[llength $inside] - 1}]
    return [expr {$periods / ([lindex $inside end] - [lindex $inside 0])}]
}

# Settled ratio
# The PTAT frequency over the span of the last `cycles` reference periods before `end`,
# against the reference frequency over the same span. PTAT edges are interpolated
# in time between whole cycles, so the ratio holds fractions of a PTAT cycle.
proc ::measure::ratio_over {reference_edges ptat_edges cycles end} {
    set before {}
    foreach edge $reference_edges {
        if {$edge <= $end} {
            lappend before $edge
        }
    }
    if {[llength $before] < $cycles + 1} {
        error "measure: [llength $before] reference edges before $end, $cycles cycles needed"
    }
    set start [lindex $before end-$cycles]
    set stop [lindex $before end]
    set ptat_start [phase $ptat_edges $start]
    set ptat_stop [phase $ptat_edges $stop]
    return [expr {($ptat_stop - $ptat_start) / double($cycles)}]
}

# Phase of a clock in cycles at a given time, interpolated between its edges
proc ::measure::phase {edges time} {
    set count [llength $edges]
    for {set index 1} {$index < $count} {incr index} {
        set later [lindex $edges $index]
        if {$later >= $time} {
            set earlier [lindex $edges [expr {$index - 1}]]
            if {$earlier > $time} {
                error "measure: no edge before $time"
            }
            return [expr {$index - 1 + ($time - $earlier) / ($later - $earlier)}]
        }
    }
    error "measure: no edge after $time"
}

# Worst value
# The value of largest magnitude, returned with its sign. Of two opposite values
# of equal magnitude we return the positive one, so that the order of the list
# never changes the answer.
proc ::measure::worst {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result) || (abs($value) == abs($result) && $value > $result)} {
            set result $value
        }
    }
    return $result
}

# Two-point trim
# pairs is a list of {temperature ratio}. The reading is the straight line through
# the ratios at the two trim temperatures, and the errors are reading less truth.
proc ::measure::trim_error {pairs {low 0} {high 100}} {
    array set ratio {}
    foreach pair $pairs {
        lassign $pair temperature value
        set ratio([format %g $temperature]) $value
    }
    foreach point [list $low $high] {
        if {![info exists ratio([format %g $point])]} {
            error "measure: no ratio at the trim temperature $point"
        }
    }
    set ratio_low $ratio([format %g $low])
    set ratio_high $ratio([format %g $high])
    if {$ratio_high == $ratio_low} {
        error "measure: equal ratios at both trim temperatures"
    }
    set slope [expr {($high - $low) / double($ratio_high - $ratio_low)}]
    set errors {}
    foreach pair $pairs {
        lassign $pair temperature value
        lappend errors [list $temperature [expr {$low + ($value - $ratio_low) * $slope - $temperature}]]
    }
    return $errors
}

# Settling time
# Time from start until the trace last leaves a band of tolerance (relative) around its
# final value. A final value more than 10% from the design value means the block did
# not come up, and that is an error rather than a settling time.
proc ::measure::settle_time {times values start tolerance design} {
    set final [lindex $values end]
    if {$design == 0 || abs($final - $design) > 0.1 * abs($design)} {
        error "measure: final value $final is not within 10% of the design value $design"
    }
    set band [expr {abs($tolerance * $final)}]
    set settled $start
    foreach time $times value $values {
        if {$time >= $start && abs($value - $final) > $band} {
            set settled $time
        }
    }
    if {$settled >= [lindex $times end]} {
        error "measure: the trace never settles inside the run"
    }
    return [expr {$settled - $start}]
}
