# Resistor study: the trim bench's residual with rsil, rppd or rhigh as the common type

source [file join [file dirname [info script]] trim.tcl]

namespace eval ::resistors {
    variable types {rsil rppd rhigh}

    # The project's unit, which every other type matches at 27 C
    variable design {rppd 0.5e-6 68e-6}
    variable width 0.5e-6

    # Two lengths a type, far enough apart to fix the slope and the end resistance
    variable trial_lengths {rsil {1000e-6 3000e-6} rppd {40e-6 100e-6} rhigh {5e-6 20e-6}}

    # Units that follow the type, by subcircuit and name prefix, with their counts
    # R_S and its precharge replica follow R_R, because the design sets R_S's drop as
    # vref times R_S over R_R. The rhigh one-shot and ring_bias's rppd filters stay.
    variable ptat_units {XRP 5 XRQ 2 XRB 16}
    variable reference_units {xrr 21 xrs 5 xrp 5}

    # R_P and R_R, for the area
    variable ratio_units 26

    # Test current, about what R_R carries
    variable current 0.4e-6
}

# A finite decimal number, as ngspice prints one
proc ::resistors::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Unit netlist lines
# A resistor line is "name node node node model w=.. l=.. ..." on one line.
proc ::resistors::rewrite {text subcircuit prefixes type width length} {
    variable design
    lassign $design design_type design_width design_length
    set counts [dict create]
    foreach {prefix count} $prefixes {
        dict set counts [string tolower $prefix] 0
    }

    set inside 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal -nocase $name $subcircuit]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        }
        if {$inside && [regexp -nocase {^(x([a-z]+)\d+)(\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s+.*)$} $line -> instance prefix nodes model parameters]} {
            set key [string tolower x$prefix]
            if {[dict exists $counts $key]} {
                if {![string equal -nocase $model $design_type]} {
                    error "resistors: $instance in $subcircuit is $model, not $design_type"
                }
                if {![regexp -nocase {\sw=(\S+)} $parameters -> w] || ![regexp -nocase {\sl=(\S+)} $parameters -> l]} {
                    error "resistors: $instance in $subcircuit has no w or l"
                }
                if {![number $w] || ![number $l]
                    || abs($w - $design_width) > 1e-12 || abs($l - $design_length) > 1e-12} {
                    error "resistors: $instance in $subcircuit is w=$w l=$l, not the design unit"
                }
                regsub -nocase {\sw=\S+} $parameters " w=$width" parameters
                regsub -nocase {\sl=\S+} $parameters " l=$length" parameters
                set line "$instance$nodes$type$parameters"
                dict incr counts $key
            }
        }
        lappend lines $line
    }

    foreach {prefix count} $prefixes {
        set found [dict get $counts [string tolower $prefix]]
        if {$found != $count} {
            error "resistors: $found units named $prefix in $subcircuit, not $count"
        }
    }
    return [join $lines \n]
}

# Length of a unit with the target resistance, from two lengths and their resistances
# The length is rounded to the 5 nm grid.
proc ::resistors::unit_length {lengths resistances target} {
    foreach value [concat $lengths $resistances [list $target]] {
        if {![number $value] || $value <= 0} {
            error "resistors: $value is not a length or a resistance"
        }
    }
    if {[llength $lengths] != 2 || [llength $resistances] != 2} {
        error "resistors: two lengths and two resistances are needed"
    }
    lassign $lengths short long
    lassign $resistances low high
    if {$high <= $low || $long <= $short} {
        error "resistors: the resistance does not rise from $short to $long"
    }
    set slope [expr {($high - $low) / ($long - $short)}]
    set length [expr {$short + ($target - $low) / $slope}]
    if {$length <= 0} {
        error "resistors: the target $target ohm needs a length of $length"
    }
    return [expr {round($length / 5e-9) * 5e-9}]
}

# Largest node voltage at the first point of an ngspice ASCII raw file
proc ::resistors::largest_voltage {path} {
    set lines [split [measure::read_text $path resistors] \n]

    set variables -1
    foreach line $lines {
        if {[regexp {^No\. Variables:\s*(\d+)} $line -> variables]} break
    }
    set start [lsearch -regexp $lines {^Variables:}]
    set values_start [lsearch -regexp $lines {^Values:}]
    if {$variables < 1 || $start < 0 || $values_start < 0} {
        error "resistors: $path is not an ASCII raw file"
    }

    set names {}
    set kinds {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$start + $variables}]] {
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]} {
            error "resistors: $path has a garbled variable line: $line"
        }
        lappend names [lindex $line 1]
        lappend kinds [lindex $line 2]
    }

    set point [regexp -all -inline {\S+} [join [lrange $lines [expr {$values_start + 1}] [expr {$values_start + $variables}]] " "]]
    if {[llength $point] != $variables + 1} {
        error "resistors: $path holds no complete first point"
    }
    set point [lrange $point 1 end]

    set largest {}
    foreach name $names kind $kinds value $point {
        if {![number $value]} {
            error "resistors: $path gives $name as $value"
        }
        if {$kind ne "voltage"} continue
        if {$largest eq "" || abs($value) > abs([lindex $largest 1])} {
            set largest [list $name $value]
        }
    }
    if {$largest eq ""} {
        error "resistors: $path holds no node voltage"
    }
    return $largest
}

# Output noise at chosen frequencies from a wrdata table (frequency, density)
proc ::resistors::noise_at {path frequencies} {
    lassign [measure::read_table $path 2] sweep densities
    set found {}
    foreach frequency $frequencies {
        set index -1
        foreach point $sweep {
            incr index
            if {abs($point - $frequency) <= 1e-6 * $frequency} break
        }
        if {abs([lindex $sweep $index] - $frequency) > 1e-6 * $frequency} {
            error "resistors: $path has no point at $frequency Hz"
        }
        set density [lindex $densities $index]
        if {!($density > 0)} {
            error "resistors: $path gives no noise at $frequency Hz"
        }
        lappend found $density
    }
    return $found
}

# Figure name with the type, before the temperature or else before the unit
proc ::resistors::figure_name {type name} {
    if {![regexp {^(.*?)(_tm?\d+.*|_[a-z0-9]+)$} $name -> stem tail]} {
        error "resistors: figure name $name has no unit"
    }
    return ${stem}_$type$tail
}

# Values that a deck echoed as "name = value"
proc ::resistors::echoed {name output keys} {
    set values {}
    foreach key $keys {
        if {![regexp -line "^$key = (\\S+)$" $output -> value] || ![number $value]} {
            error "resistors: $name printed no number for $key"
        }
        dict set values $key $value
    }
    return $values
}

proc ::resistors::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Header at 27 C with the typical resistor library, for the nominal resistance
proc ::resistors::typical_header {vdd} {
    set text [sim::header 27 $vdd]
    if {![regsub -line {(cornerRES\.lib\s+)res_\w+} $text {\1res_typ} text]} {
        error "resistors: the header has no resistor library"
    }
    return $text
}

# Unit of each type at the rppd unit's resistance, solved and then checked
proc ::resistors::units {vdd} {
    variable types
    variable design
    variable width
    variable trial_lengths
    variable current
    lassign $design design_type design_width design_length

    set lines [list "* Unit resistances at 27 C" [typical_header $vdd] \
        "idesign 0 design dc $current" \
        "xdesign design 0 0 $design_type w=$design_width l=$design_length b=0 m=1"]
    set control [list "op" "echo design = \$&v(design)"]
    foreach type $types {
        foreach length [dict get $trial_lengths $type] index {1 2} {
            lappend lines "i${type}$index 0 ${type}$index dc $current" \
                "x${type}$index ${type}$index 0 0 $type w=$width l=$length b=0 m=1"
            lappend control "echo ${type}$index = \$&v(${type}$index)"
        }
    }
    set text [join [list {*}$lines ".control" {*}$control ".endc" ".end"] \n]
    set keys [list design {*}[concat {*}[lmap type $types {list ${type}1 ${type}2}]]]
    set values [echoed unit_solve [sim::run unit_solve $text] $keys]
    set target [expr {[dict get $values design] / $current}]

    set units {}
    foreach type $types {
        set resistances [list [expr {[dict get $values ${type}1] / $current}] [expr {[dict get $values ${type}2] / $current}]]
        dict set units $type [unit_length [dict get $trial_lengths $type] $resistances $target]
    }

    # The design type keeps its drawn unit, which the solve must find again
    set solved [dict get $units $design_type]
    if {abs($solved / $design_length - 1) > 1e-3} {
        error "resistors: the $design_type unit solves to $solved m, not $design_length m"
    }
    dict set units $design_type $design_length

    # Check at the rounded lengths
    set lines [list "* Units at 27 C" [typical_header $vdd]]
    set control [list "op"]
    foreach type $types {
        lappend lines "i$type 0 $type dc $current" \
            "x$type $type 0 0 $type w=$width l=[dict get $units $type] b=0 m=1"
        lappend control "echo $type = \$&v($type)"
    }
    set text [join [list {*}$lines ".control" {*}$control ".endc" ".end"] \n]
    set values [echoed unit_check [sim::run unit_check $text] $types]
    set result {}
    foreach type $types {
        set resistance [expr {[dict get $values $type] / $current}]
        if {abs($resistance / $target - 1) > 1e-3} {
            error "resistors: the $type unit is $resistance ohm, not $target ohm"
        }
        dict set result $type [dict create length [dict get $units $type] resistance $resistance]
    }
    return $result
}

# Rewritten copies of the netlists that the trim decks include
# The copy of benches/analog_core.inc sits in a tree of its own, so its relative
# includes find the rewritten ref_gen, and sim::root points there.
proc ::resistors::tree {netlist root folder type length} {
    variable width
    variable ptat_units
    variable reference_units

    set cells [sim::read_file $netlist]
    write_file [file join $folder cells.spice] [rewrite $cells ptat_core $ptat_units $type $width $length]

    set reference [sim::read_file [file join $root netlist ref_gen.spice]]
    write_file [file join $folder netlist ref_gen.spice] [rewrite $reference ref_gen_loop $reference_units $type $width $length]

    file mkdir [file join $folder benches]
    file copy -force [file join $root netlist fentherm_analog.spice] [file join $folder netlist fentherm_analog.spice]
    file copy -force [file join $root benches analog_core.inc] [file join $folder benches analog_core.inc]
}

# Largest node voltage at the operating point of the core at the corner's temperature
proc ::resistors::operating_point {vdd} {
    set raw [file join [sim::environment SIGNOFF_DIR] op_check.raw]
    set control [list "tran 1n 10n" "set filetype=ascii" "write $raw"]
    sim::run op_check [sim::core_deck [sim::environment SIGNOFF_TEMP] $vdd $control]
    return [largest_voltage $raw]
}

# Noise of one unit carrying the test current, without KLU
# ngspice refuses .noise under KLU, which the project's options select, so the deck
# drops it and the log must name the sparse solver.
proc ::resistors::noise {type length} {
    variable width
    variable current
    set temperature [sim::environment SIGNOFF_TEMP]
    set text [sim::header $temperature [sim::environment SIGNOFF_VDD]]
    if {![regsub -line {^(\.option.*)\s+klu(\s.*)?$} $text {\1\2} text]} {
        error "resistors: the header's options hold no klu to drop"
    }
    set table [file join [sim::environment SIGNOFF_DIR] noise.txt]
    set deck [join [list "* Noise of one $type unit" $text \
        "itest 0 top dc $current ac 1" \
        "xunit top 0 0 $type w=$width l=$length b=0 m=1" \
        ".control" "op" "echo top = \$&v(top)" \
        "noise v(top) itest dec 10 10 1e6" "setplot noise1" "wrdata $table onoise_spectrum" \
        ".endc" ".end"] \n]
    set output [sim::run noise $deck]
    if {![regexp -line {^Using SPARSE} $output] || [regexp -line {^Using KLU} $output]} {
        error "resistors: the noise run did not use the sparse solver"
    }
    set resistance [expr {[dict get [echoed noise $output top] top] / $current}]
    set kelvin [expr {$temperature + 273.15}]
    set thermal [expr {sqrt(4 * 1.380649e-23 * $kelvin * $resistance)}]
    lassign [noise_at $table {10 1e5}] low high
    return [dict create low $low high $high thermal $thermal]
}

proc ::resistors::main {} {
    variable types
    variable width
    variable ratio_units
    set vdd [sim::environment SIGNOFF_VDD]

    set chosen $types
    if {[info exists ::env(RESISTOR_TYPES)] && [string trim $::env(RESISTOR_TYPES)] ne ""} {
        set chosen $::env(RESISTOR_TYPES)
    }
    foreach type $chosen {
        if {$type ni $types} {
            error "resistors: $type is not one of $types"
        }
    }

    set units [units $vdd]
    set netlist [sim::environment SIGNOFF_NETLIST]
    set folder [sim::environment SIGNOFF_DIR]
    set root $sim::root
    foreach type $chosen {
        set length [dict get $units $type length]
        puts "unit_w_${type}_um = [format %.3f [expr {$width * 1e6}]]"
        puts "unit_l_${type}_um = [format %.3f [expr {$length * 1e6}]]"
        puts "unit_squares_$type = [format %.1f [expr {$length / $width}]]"
        puts "unit_${type}_kohm = [format %.3f [expr {[dict get $units $type resistance] / 1e3}]]"
        puts "area_${type}_um2 = [format %.0f [expr {$ratio_units * $width * $length * 1e12}]]"

        set tree [file join $folder $type]
        tree $netlist $root $tree $type $length
        set ::env(SIGNOFF_NETLIST) [file join $tree cells.spice]
        set ::env(SIGNOFF_DIR) $tree
        set sim::root $tree

        lassign [operating_point $vdd] node voltage
        puts "op_largest_${type}_v = [format %.4f $voltage]"
        puts "largest node voltage with $type at the operating point: $node"

        set noise [noise $type $length]
        puts "noise_${type}_10hz_nv = [format %.3f [expr {[dict get $noise low] * 1e9}]]"
        puts "noise_${type}_100khz_nv = [format %.3f [expr {[dict get $noise high] * 1e9}]]"
        puts "noise_thermal_${type}_nv = [format %.3f [expr {[dict get $noise thermal] * 1e9}]]"

        dict for {name value} [trim::figures $vdd] {
            puts "[figure_name $type $name] = $value"
        }
        flush stdout
        set sim::root $root
        set ::env(SIGNOFF_NETLIST) $netlist
        set ::env(SIGNOFF_DIR) $folder
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    resistors::main
}
