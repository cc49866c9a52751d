# Trim bench: the frequency ratio at ten temperatures, trimmed at 0 and 100 C

source [file join [file dirname [info script]] sim.tcl]

namespace eval ::trim {
    variable temperatures {-40 -20 0 20 40 60 80 100 120 125}
}

# Figures of one trim run, in the order that the bench prints them
proc ::trim::figures {vdd} {
    variable temperatures
    set figures [dict create]

    # PTAT probes: V(R_P) over UT at 27 C and M5's Vds at 125 C
    # They read nets alone, since the drawn core's extracted devices are renumbered.
    set probes {
        "let vrp_ut = (v(xdut.xptat.s5)[0] - v(xdut.xptat.q)[0]) / (8.617333e-5 * 300.15)"
        "let m5_vds_v = v(xdut.xptat.d5)[0] - v(xdut.xptat.s5)[0]"
        "echo vrp_ut = $&vrp_ut"
        "echo m5_vds_v = $&m5_vds_v"
    }
    dict set figures vrp_ut [dict get [sim::op_values op_t27 27 $vdd $probes] vrp_ut]
    dict set figures m5_vds_v [dict get [sim::op_values op_t125 125 $vdd $probes] m5_vds_v]

    set pairs {}
    foreach temperature $temperatures {
        set name [string map {- m} "t$temperature"]
        lassign [sim::ratio $name $temperature $vdd] ratio reference_frequency
        lappend pairs [list $temperature $ratio]
        dict set figures ratio_$name [format %.6f $ratio]
        dict set figures fref_${name}_mhz [format %.4f [expr {$reference_frequency / 1e6}]]
    }

    set errors [measure::trim_error $pairs 0 100]
    foreach pair $errors {
        lassign $pair temperature error
        dict set figures error_[string map {- m} "t$temperature"]_degc [format %.3f $error]
    }
    set worst [measure::worst [lmap pair $errors {lindex $pair 1}]]
    dict set figures signed_error_degc [format %.3f $worst]
    dict set figures error_degc [format %.3f [expr {abs($worst)}]]
    return $figures
}

proc ::trim::main {} {
    dict for {name value} [figures [sim::environment SIGNOFF_VDD]] {
        puts "$name = $value"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    trim::main
}
