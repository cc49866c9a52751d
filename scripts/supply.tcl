# Supply bench: shift of the trimmed reading over five supplies at 27, -40 and 125 C
#
# The trim gain comes from the ratios at 0 and 100 C at 1.2 V in the same corner.
# At each temperature the shift is the largest minus the smallest of the five
# trimmed readings.

source [file join [file dirname [info script]] sim.tcl]

namespace eval ::supply {
    variable supplies {1.08 1.14 1.20 1.26 1.32}
    variable temperatures {27 -40 125}
    variable trim_vdd 1.20
}

# Run and figure name, as t27_1v08 or tm40_1v32
proc ::supply::tag {temperature vdd} {
    return "[string map {- m} t$temperature]_[string map {. v} [format %.2f $vdd]]"
}

proc ::supply::check {ratio} {
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "supply: $ratio is not a frequency ratio"
    }
}

# Trim gain in degrees for a unit of ratio
# A ratio that does not rise from 0 to 100 C means swapped or stopped rings, and
# would turn the shift negative, so it fails instead.
proc ::supply::gain {ratio_0 ratio_100} {
    check $ratio_0
    check $ratio_100
    if {$ratio_100 <= $ratio_0} {
        error "supply: the ratio falls from $ratio_0 at 0 C to $ratio_100 at 100 C"
    }
    return [expr {100.0 / ($ratio_100 - $ratio_0)}]
}

# Spread of the trimmed readings over the supplies at one temperature
proc ::supply::shift {gain ratios} {
    if {[llength $ratios] < 2} {
        error "supply: a shift needs two supplies or more, not [llength $ratios]"
    }
    foreach ratio $ratios {
        check $ratio
    }
    set sorted [lsort -real $ratios]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) * $gain}]
}

# ngspice runs at once, from SUPPLY_JOBS or else four
proc ::supply::jobs {} {
    if {![info exists ::env(SUPPLY_JOBS)] || $::env(SUPPLY_JOBS) eq ""} {
        return 4
    }
    set jobs $::env(SUPPLY_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "supply: SUPPLY_JOBS is $jobs, not a count of runs"
    }
    return $jobs
}

# Runs as {name temperature vdd}, the trim pair first
proc ::supply::runs {} {
    variable supplies
    variable temperatures
    variable trim_vdd
    set runs {}
    foreach temperature {0 100} {
        lappend runs [list [tag $temperature $trim_vdd] $temperature $trim_vdd]
    }
    foreach temperature $temperatures {
        foreach vdd $supplies {
            lappend runs [list [tag $temperature $vdd] $temperature $vdd]
        }
    }
    return $runs
}

# Figures in the order that the bench prints them, from the ratio of each run
proc ::supply::figures {ratios} {
    variable supplies
    variable temperatures
    variable trim_vdd
    set figures [dict create]

    # Trim pair
    set trim {}
    foreach temperature {0 100} {
        set name [tag $temperature $trim_vdd]
        lappend trim [dict get $ratios $name]
        dict set figures ratio_$name [format %.6f [dict get $ratios $name]]
    }
    set gain [gain {*}$trim]
    dict set figures gain_degc_per_ratio [format %.3f $gain]

    # Five supplies at each temperature
    set shifts [dict create]
    foreach temperature $temperatures {
        set curve {}
        foreach vdd $supplies {
            set name [tag $temperature $vdd]
            lappend curve [dict get $ratios $name]
            dict set figures ratio_$name [format %.6f [dict get $ratios $name]]
        }
        dict set shifts $temperature [shift $gain $curve]
    }

    # Shifts
    set cold [dict get $shifts -40]
    set hot [dict get $shifts 125]
    dict set figures shift_degc [format %.3f [dict get $shifts 27]]
    dict set figures shift_cold_degc [format %.3f $cold]
    dict set figures shift_hot_degc [format %.3f $hot]
    dict set figures shift_extremes_degc [format %.3f [expr {max($cold, $hot)}]]
    return $figures
}

# CPU seconds of every ngspice run of the bench
proc ::supply::cost {results} {
    set seconds 0.0
    dict for {name result} $results {
        set seconds [expr {$seconds + [lindex $result 2]}]
    }
    return [format %.1f $seconds]
}

proc ::supply::main {} {
    set results [sim::ratios [runs] [jobs]]
    set ratios [dict map {name result} $results {lindex $result 0}]
    dict for {name value} [figures $ratios] {
        puts "$name = $value"
    }
    puts "cpu_s = [cost $results]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    supply::main
}
