# Writes xschem schematics and symbols of the leaf cells from their device tables
#
# A cell script (cells/NAME.tcl) calls these procs and then schematic::save. Devices
# connect through lab_pin labels, one group of devices a column, with the reason for
# each size as a note beside it.

namespace eval ::schematic {
    variable lines {}
    variable label 0
    variable column 0
    variable lowest 0
    variable header {v {xschem version=3.4.8RC file_version=1.3}}
}

proc ::schematic::begin {title source} {
    variable lines
    variable label
    variable column
    variable lowest
    variable header
    set lines [list $header "G {}" "K {}" "V {}" "S {}" "E {}"]
    set label 0
    set column 0
    set lowest 0
    lappend lines "T {$title} 0 -760 0 0 0.4 0.4 {}"
    lappend lines "T {Written by $source, do not edit} 0 -720 0 0 0.2 0.2 {}"
}

proc ::schematic::label {x y net right} {
    variable lines
    variable label
    incr label
    lappend lines "C {lab_pin.sym} $x $y 0 $right {name=l$label lab=$net}"
}

# Ports in symbol order, each {direction name}, direction in inout in out
proc ::schematic::ports {ports} {
    variable lines
    set symbols {inout iopin in ipin out opin}
    set i 0
    foreach port $ports {
        lassign $port direction name
        lappend lines "C {[dict get $symbols $direction].sym} -400 [expr {-680 + 30 * $i}] 0 0 {name=p[incr i] lab=$name}"
    }
}

# One column of MOS devices, each {name type drain gate source bulk w l ng note ?m?}
# m is for the kit's devices only, never for a subcircuit of our own.
proc ::schematic::mos {title devices} {
    variable lines
    variable column
    variable lowest
    set x [expr {$column * 700}]
    incr column
    set y0 -600
    set lowest [expr {max($lowest, $y0 + 120 * [llength $devices])}]
    lappend lines "T {$title} $x [expr {$y0 - 80}] 0 0 0.3 0.3 {}"
    set i 0
    foreach device $devices {
        lassign $device name type drain gate source bulk w l ng note m
        if {$m eq ""} {
            set m 1
        }
        set y [expr {$y0 + $i * 120}]
        incr i
        lappend lines "C {sg13g2_pr/sg13_lv_$type.sym} $x $y 0 0 {name=$name l=$l w=$w ng=$ng m=$m model=sg13_lv_$type spiceprefix=X}"
        if {$type eq "nmos"} {
            set top $drain
            set bottom $source
        } else {
            set top $source
            set bottom $drain
        }
        label [expr {$x + 20}] [expr {$y - 30}] $top 1
        label [expr {$x - 20}] $y $gate 0
        label [expr {$x + 20}] [expr {$y + 30}] $bottom 1
        label [expr {$x + 20}] $y $bulk 1
        lappend lines "T {$note} [expr {$x + 80}] [expr {$y - 20}] 0 0 0.2 0.2 {}"
    }
}

# One row of passives below the devices, each {name symbol plus minus parameters}
# Resistors take {w l}, MIM caps {w l}, wire loads {C}. Call it after the last mos column.
proc ::schematic::passives {row title note devices} {
    variable lines
    variable lowest
    # Rows start below the tallest column, or their pins would land on its labels
    set y [expr {max(600, $lowest + 200) + $row * 300}]
    lappend lines "T {$title} 0 [expr {$y - 80}] 0 0 0.3 0.3 {}"
    set i 0
    foreach device $devices {
        lassign $device name symbol plus minus parameters
        set x [expr {$i * 120}]
        incr i
        switch -- $symbol {
            rppd - rhigh - rsil {
                lassign $parameters w l
                set properties "name=$name w=$w l=$l model=$symbol body=vss spiceprefix=X b=0 m=1"
            }
            cap_cmim {
                lassign $parameters w l
                set properties "name=$name model=cap_cmim w=$w l=$l spiceprefix=X m=1"
            }
            cap_cpara {
                set properties "name=$name model=cparasitic C=[lindex $parameters 0] spiceprefix=X"
            }
            default {
                error "schematic: no passive symbol $symbol"
            }
        }
        lappend lines "C {sg13g2_pr/$symbol.sym} $x $y 0 0 {$properties}"
        label $x [expr {$y - 30}] $plus 1
        label $x [expr {$y + 30}] $minus 1
    }
    if {$note ne ""} {
        lappend lines "T {$note} 0 [expr {$y + 60}] 0 0 0.2 0.2 {}"
    }
}

proc ::schematic::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc ::schematic::save {path} {
    variable lines
    write_lines $path $lines
}

# Box symbol with vdd on top, vss below, inputs left and outputs right
proc ::schematic::symbol {path ports} {
    variable header
    set lines [list $header "G {}" "K {type=subcircuit" {format="@name @pinlist @symname"} {template="name=x1"} "}" "V {}" "S {}" "E {}"]
    set left {}
    set right {}
    foreach port $ports {
        lassign $port direction name
        if {$name in {vdd vss}} continue
        if {$direction eq "in"} { lappend left $name } else { lappend right $name }
    }
    set rows [expr {max([llength $left], [llength $right], 2)}]
    set half [expr {$rows * 10 + 20}]
    lappend lines "L 4 -60 -$half 60 -$half {}" "L 4 -60 $half 60 $half {}" \
        "L 4 -60 -$half -60 $half {}" "L 4 60 -$half 60 $half {}"
    foreach port $ports {
        lassign $port direction name
        if {$name eq "vdd"} {
            set x 0
            set y [expr {-$half - 20}]
            lappend lines "L 4 0 -$half 0 $y {}"
        } elseif {$name eq "vss"} {
            set x 0
            set y [expr {$half + 20}]
            lappend lines "L 4 0 $half 0 $y {}"
        } elseif {$direction eq "in"} {
            set x -80
            set y [expr {-$half + 30 + 20 * [lsearch $left $name]}]
            lappend lines "L 4 -80 $y -60 $y {}" "T {$name} -55 [expr {$y - 7}] 0 0 0.15 0.15 {}"
        } else {
            set x 80
            set y [expr {-$half + 30 + 20 * [lsearch $right $name]}]
            lappend lines "L 4 60 $y 80 $y {}" "T {$name} 25 [expr {$y - 7}] 0 0 0.15 0.15 {}"
        }
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$name dir=$direction}"
    }
    lappend lines "T {@symname} -40 -10 0 0 0.25 0.25 {}" "T {@name} 65 -$half 0 0 0.2 0.2 {}"
    write_lines $path $lines
}
