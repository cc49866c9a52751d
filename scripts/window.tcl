# Output window of the reference OTA: its output devices against 8 UT at four extremes
#
# The bench keeps the corner's process and passives and moves temperature and supply
# to -40 and 125 C, 1.08 and 1.32 V. The margin is the smaller of the output NMOS's
# Vds and the output PMOS's Vsd, in units of 8 UT.

source [file join [file dirname [info script]] sim.tcl]

namespace eval ::window {
    variable keys {out_low out_high vr}
}

# Probe values that the deck echoed as "name = value"
proc ::window::read_values {name output} {
    variable keys
    set values {}
    foreach key $keys {
        if {![regexp -line "^$key = (\\S+)$" $output -> value]} {
            error "window: $name printed no $key"
        }
        if {![string is double -strict $value]} {
            error "window: $name printed $key = $value, not a number"
        }
        dict set values $key $value
    }
    return $values
}

# Margin in units of 8 UT at a temperature in C
proc ::window::margin {temperature out_low out_high} {
    if {$temperature <= -273.15} {
        error "window: temperature $temperature C is below absolute zero"
    }
    set eight_ut [expr {8 * 1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    return [expr {min($out_low, $out_high) / $eight_ut}]
}

proc ::window::worst {margins} {
    if {[llength $margins] == 0} {
        error "window: no margins"
    }
    return [tcl::mathfunc::min {*}$margins]
}

proc ::window::main {} {
    set probes {
        "let out_low = v(xref.xcore.g)"
        "let out_high = v(xref.xcore.xamp.cs) - v(xref.xcore.g)"
        "echo out_low = $&out_low"
        "echo out_high = $&out_high"
        "echo vr = $&v(xref.vr)"
    }
    set extra {
        "xptat vdd 0 en bp bpc iptat ptat_core"
        "xref vdd 0 en vref_in bp bpc iref ref_gen"
        "xbias_ptat vdd 0 en iptat bpp bnp ring_bias"
        "xbias_ref vdd 0 en iref bpr bnr ring_bias"
    }

    # Each operating point is the end of a 100 us transient from zero, as in the loop
    # benches, because a plain op can fail here and quietly fall back to a short transient.
    set margins {}
    foreach temperature {-40 125} {
        foreach vdd {1.08 1.32} {
            set name [string map {- m . v} "window_t${temperature}_$vdd"]
            set text [sim::header $temperature $vdd]
            set deck [join [list "* OTA output window at $temperature C and $vdd V" $text \
                ".include [sim::environment SIGNOFF_NETLIST]" \
                ".include [file join $sim::root netlist ref_gen.spice]" \
                "vsupply vdd 0 $vdd" "ven en 0 $vdd" \
                "vreference reference 0 {vref}" "rreference reference vref_in 10k" \
                {*}$extra ".control" "optran 0 0 0 50n 100u 0" "op" {*}$probes ".endc" ".end"] \n]
            set values [read_values $name [sim::run $name $deck]]
            set margin [margin $temperature [dict get $values out_low] [dict get $values out_high]]
            lappend margins $margin
            puts "${name}_margin = [format %.3f $margin]"
            puts "${name}_vr = [dict get $values vr]"
        }
    }
    puts "margin_8ut = [format %.3f [worst $margins]]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    window::main
}
