# Piecewise-linear test signals, written as ngspice wrdata tables

namespace eval ::signals {
    variable high 1.2
    variable edge 5e-9
    variable scratch [file normalize [file join [file dirname [info script]] .. build unit]]
}

# Corners of a square wave with 5 ns edges that first rises at delay and
# rises for the last time at or before until
proc ::signals::square {frequency delay until} {
    variable high
    variable edge
    if {$frequency <= 0} {
        error "signals: frequency $frequency"
    }
    set period [expr {1.0 / $frequency}]
    set corners {{0.0 0.0}}
    for {set k 0} {1} {incr k} {
        set rise [expr {$delay + $k * $period}]
        if {$rise > $until} break
        set fall [expr {$rise + $period / 2}]
        lappend corners [list $rise 0.0] [list [expr {$rise + $edge}] $high] \
            [list $fall $high] [list [expr {$fall + $edge}] 0.0]
    }
    return $corners
}

# Corners of a single rise at time
proc ::signals::step {time} {
    variable high
    variable edge
    return [list {0.0 0.0} [list $time 0.0] [list [expr {$time + $edge}] $high]]
}

# Value of a corner list at a time, found from index onwards
proc ::signals::value_at {corners time indexName} {
    upvar 1 $indexName index
    set last [expr {[llength $corners] - 1}]
    while {$index < $last && [lindex $corners [expr {$index + 1}] 0] <= $time} {
        incr index
    }
    lassign [lindex $corners $index] t0 v0
    if {$index == $last} {
        return $v0
    }
    lassign [lindex $corners [expr {$index + 1}]] t1 v1
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Table of signals on the union of their corners up to stop, one row a time
# point. Between corners every signal is a straight line, so the table is
# exact at any sampling, and edges interpolate to their true times.
proc ::signals::write_table {path stop signals} {
    set times [list $stop]
    foreach corners $signals {
        foreach corner $corners {
            set time [lindex $corner 0]
            if {$time <= $stop} {
                lappend times $time
            }
        }
    }
    set times [lsort -real -unique $times]

    set indexes [lrepeat [llength $signals] 0]
    set channel [open $path w]
    foreach time $times {
        set row [list [format %.12e $time]]
        for {set i 0} {$i < [llength $signals]} {incr i} {
            set index [lindex $indexes $i]
            lappend row [format %.12e [value_at [lindex $signals $i] $time index]]
            lset indexes $i $index
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
    return $path
}

# Empty scratch folder for one test file's logs
proc ::signals::folder {name} {
    variable scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc ::signals::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}
