# Supply bench: shift of the trimmed reading at 27 C as vdd moves from 1.08 to 1.32 V
#
# The trim gain comes from the ratios at 0 and 100 C at 1.2 V in the same corner.

source [file join [file dirname [info script]] sim.tcl]

namespace eval ::supply {}

# Trim gain and reading shift from the four ratios
# A ratio that does not rise from 0 to 100 C means swapped or stopped rings, and
# would turn the shift negative, so it fails instead.
proc ::supply::shift {ratio_0 ratio_100 ratio_low ratio_high} {
    foreach value [list $ratio_0 $ratio_100 $ratio_low $ratio_high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "supply: $value is not a frequency ratio"
        }
    }
    if {$ratio_100 <= $ratio_0} {
        error "supply: the ratio falls from $ratio_0 at 0 C to $ratio_100 at 100 C"
    }
    set gain [expr {100.0 / ($ratio_100 - $ratio_0)}]
    return [dict create gain $gain shift [expr {abs($ratio_high - $ratio_low) * $gain}]]
}

proc ::supply::main {} {
    lassign [sim::ratio gain_t0 0 1.2] ratio_0
    lassign [sim::ratio gain_t100 100 1.2] ratio_100
    lassign [sim::ratio low_vdd 27 1.08] ratio_low
    lassign [sim::ratio high_vdd 27 1.32] ratio_high

    set result [shift $ratio_0 $ratio_100 $ratio_low $ratio_high]
    puts "ratio_1v08 = [format %.6f $ratio_low]"
    puts "ratio_1v32 = [format %.6f $ratio_high]"
    puts "gain_degc_per_ratio = [format %.3f [dict get $result gain]]"
    puts "shift_degc = [format %.3f [dict get $result shift]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    supply::main
}
