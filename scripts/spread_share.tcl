# Share of each block in the untrimmed spread: the spread run with mismatch left on in one block alone
#
# The kit draws mismatch for every device whose mm_ok is 1. The netlists are copied
# with mm_ok=0 on every kit device outside the block, so a sample's ratio moves with
# that block's mismatch alone. Under signoff's samples the sigma of ratio_BLOCK is
# the block's share, and the shares add in quadrature to the whole.

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] spread.tcl]

namespace eval ::share {
    variable blocks {
        ptat_core {ptat_core}
        reference {ref_gen ref_gen_loop ota5t}
        rings {ring_bias ring5 ring_stage}
    }
    variable devices {sg13_lv_nmos sg13_lv_pmos rppd rsil rhigh cap_cmim}
}

# A netlist with mm_ok=0 on each kit device outside the named subcircuits
proc ::share::mask {text keep} {
    variable devices
    set subcircuit ""
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set subcircuit [lindex $words 1]
        } elseif {$first eq ".ends"} {
            set subcircuit ""
        } elseif {[string match x* $first] && $subcircuit ni $keep} {
            set model [lindex [lsearch -all -inline -not -regexp $words =] end]
            if {[string tolower $model] in $devices} {
                append line " mm_ok=0"
            }
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc ::share::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# The spread deck on masked copies of the cells and of the hand-written levels
proc ::share::ratio {block keep vdd temperature} {
    set root $sim::root
    set folder [file join [sim::environment SIGNOFF_DIR] $block]
    foreach name {ref_gen fentherm_analog} {
        write [file join $folder netlist $name.spice] \
            [mask [sim::read_file [file join $root netlist $name.spice]] $keep]
    }
    write [file join $folder benches analog_core.inc] [sim::read_file [file join $root benches analog_core.inc]]
    write [file join $folder cells.spice] [mask [sim::read_file [sim::environment SIGNOFF_NETLIST]] $keep]

    # The spread deck itself, with the masked copies in place of the shared files
    set clocks [file join $folder clocks.txt]
    set body [join [lrange [split [sim::read_file [file join $root benches spread.sp]] \n] 1 end] \n]
    set replaced 0
    incr replaced [regsub -line {^\.include analog_core\.inc$} $body ".include [file join $folder benches analog_core.inc]" body]
    incr replaced [regsub -line {^wrdata clocks\.txt } $body "wrdata $clocks " body]
    if {$replaced != 2} {
        error "spread_share: benches/spread.sp no longer has its include and wrdata lines"
    }
    set deck [join [list \
        "* Fentherm untrimmed ratio at 27 C, mismatch in $block alone" \
        [sim::header $temperature $vdd] \
        ".include [file join $folder cells.spice]" \
        $body] \n]
    sim::run $block $deck
    return [spread::ratio $clocks [expr {$vdd / 2.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    # SHARE_BLOCKS may name fewer blocks, for a quicker run while designing
    set vdd [sim::environment SIGNOFF_VDD]
    set chosen [expr {[info exists env(SHARE_BLOCKS)] ? $env(SHARE_BLOCKS) : [dict keys $share::blocks]}]
    foreach block $chosen {
        if {![dict exists $share::blocks $block]} {
            error "spread_share: no block $block"
        }
        puts "ratio_$block = [format %.6f [share::ratio $block [dict get $share::blocks $block] $vdd 27]]"
    }
}
