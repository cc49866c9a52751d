# Untrimmed reading at 27 C from the ratio over four reference periods, through the design line
#
# The design line is the ratio of the design currents, 2 * 21 V(R_P) / (5 vref) with
# V(R_P) a fixed number of UT, which is proportional to absolute temperature. Its
# offset from the real typical line drops out of the three-sigma figure, which is
# taken about the mean. Its slope is the current ratio's, a few percent steeper than
# the ring ratio's, so the figure reads a few percent high.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] design.tcl]

namespace eval ::spread {
    variable cycles 4
}

# Ratio of the last reference cycles of a clocks table (time, clk_ref, clk_ptat)
# The window ends one reference edge before the last, so that a PTAT edge follows it.
proc ::spread::ratio {clocks_path level} {
    variable cycles
    set table [measure::read_table $clocks_path 3]
    lassign [measure::clock_edges $table $level] reference_edges ptat_edges
    if {[llength $reference_edges] < $cycles + 2} {
        error "spread: only [llength $reference_edges] reference edges in $clocks_path"
    }
    return [measure::ratio_over $reference_edges $ptat_edges $cycles [lindex $reference_edges end-1]]
}

# Design line: ratio per kelvin
proc ::spread::slope {vref} {
    set boltzmann_over_charge [expr {1.380649e-23 / 1.602176634e-19}]
    return [expr {2.0 * $design::units_reference * $boltzmann_over_charge * [design::ptat_ratio 27] / ($design::units_ptat * $vref)}]
}

proc ::spread::figures {clocks_path level vref temperature} {
    set ratio [ratio $clocks_path $level]
    set reading [expr {$ratio / [slope $vref] - 273.15}]
    return [dict create ratio $ratio reading_degc $reading error_degc [expr {$reading - $temperature}]]
}

proc ::spread::report {figures} {
    puts "ratio = [format %.6f [dict get $figures ratio]]"
    puts "reading_degc = [format %.3f [dict get $figures reading_degc]]"
    # Print no negative zero for an error under half the last digit
    set error [dict get $figures error_degc]
    if {abs($error) < 5e-4} {
        set error 0.0
    }
    puts "error_degc = [format %.3f $error]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spread::report [spread::figures [file join $env(SIGNOFF_DIR) clocks.txt] \
        [expr {$env(SIGNOFF_VDD) / 2.0}] $env(SIGNOFF_VREF) $env(SIGNOFF_TEMP)]
}
