# Flops that a net reaches in each clock domain of a synthesised netlist (Yosys BLIF)

package require Tcl 8.6

namespace eval ::crossings {}

# Netlist reading
# write_blif gives combinational gates as .names and the rest as .subckt. Any
# other statement, or a cell type we do not know, fails the read, because a
# crossing hidden in it would go unseen.
proc ::crossings::read_blif {path} {
    if {![file readable $path]} {
        error "crossings: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string map [list "\\\n" " "] $text]

    set cells {}
    set nets {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        set keyword [lindex $fields 0]
        switch -- $keyword {
            .model - .end {}
            .inputs - .outputs {
                foreach net [lrange $fields 1 end] { dict set nets $net 1 }
            }
            .names - .conn {
                set inputs [lrange $fields 1 end-1]
                set output [lindex $fields end]
                if {$keyword eq ".conn" && [llength $fields] != 3} {
                    error "crossings: $path line $line_number: a .conn needs two nets"
                }
                lappend cells [dict create type $keyword inputs $inputs outputs [list $output] flop 0]
                foreach net [lrange $fields 1 end] { dict set nets $net 1 }
            }
            .subckt {
                lappend cells [subckt_cell $path $line_number $fields]
                foreach pin [lrange $fields 2 end] {
                    dict set nets [lindex [split $pin =] 1] 1
                }
            }
            default {
                if {[string index $keyword 0] eq "."} {
                    error "crossings: $path line $line_number: unknown statement $keyword"
                }
                # cover rows of the .names above
                if {![regexp {^[-01]*\s*[01]$} $line]} {
                    error "crossings: $path line $line_number is not BLIF: $line"
                }
            }
        }
    }
    if {[llength $cells] == 0} {
        error "crossings: $path holds no cells"
    }
    return [dict create cells $cells nets $nets]
}

# One .subckt: a flop keeps its clock and Q, a gate its output Y
proc ::crossings::subckt_cell {path line_number fields} {
    set type [lindex $fields 1]
    set pins {}
    foreach pin [lrange $fields 2 end] {
        if {![regexp {^([^=]+)=(.+)$} $pin -> port net]} {
            error "crossings: $path line $line_number: bad pin $pin"
        }
        dict set pins $port $net
    }
    if {[regexp {^\$_(S?DFFS?R?C?E?|ALDFFE?|DLATCH|DLATCHSR|SR)_} $type]} {
        if {![dict exists $pins Q]} {
            error "crossings: $path line $line_number: $type has no Q"
        }
        set clock ""
        foreach port {C E} {
            if {[dict exists $pins $port]} {
                set clock [dict get $pins $port]
                break
            }
        }
        set inputs [dict values [dict remove $pins Q]]
        return [dict create type $type inputs $inputs outputs [list [dict get $pins Q]] flop 1 clock $clock \
            data [expr {[dict exists $pins D] ? [dict get $pins D] : ""}]]
    }
    if {[regexp {^\$_[A-Z0-9]+_$} $type] && [dict exists $pins Y]} {
        return [dict create type $type inputs [dict values [dict remove $pins Y]] \
            outputs [list [dict get $pins Y]] flop 0]
    }
    error "crossings: $path line $line_number: unknown cell type $type"
}

# Flops reached from a net through combinational logic only
# Each is returned as {q clock direct}, where direct says that the net itself
# drives the flop's D.
proc ::crossings::reached_flops {netlist net} {
    if {![dict exists [dict get $netlist nets] $net]} {
        error "crossings: no net $net in the netlist"
    }
    set fanout {}
    set index 0
    foreach cell [dict get $netlist cells] {
        foreach input [lsort -unique [dict get $cell inputs]] {
            dict lappend fanout $input $index
        }
        incr index
    }

    set cells [dict get $netlist cells]
    set seen [dict create $net 1]
    set queue [list $net]
    set flops {}
    while {[llength $queue] > 0} {
        set queue [lassign $queue current]
        if {![dict exists $fanout $current]} continue
        foreach index [dict get $fanout $current] {
            set cell [lindex $cells $index]
            if {[dict get $cell flop]} {
                set q [lindex [dict get $cell outputs] 0]
                set direct [expr {[dict get $cell data] eq $net}]
                if {[dict exists $flops $q]} {
                    set direct [expr {$direct || [lindex [dict get $flops $q] 1]}]
                }
                dict set flops $q [list [dict get $cell clock] $direct]
                continue
            }
            foreach output [dict get $cell outputs] {
                if {![dict exists $seen $output]} {
                    dict set seen $output 1
                    lappend queue $output
                }
            }
        }
    }

    set result {}
    dict for {q details} $flops {
        lappend result [list $q {*}$details]
    }
    return $result
}

# Flops that a net reaches in one clock domain
proc ::crossings::flops_in_domain {netlist net clock} {
    if {![dict exists [dict get $netlist nets] $clock]} {
        error "crossings: no clock net $clock in the netlist"
    }
    set result {}
    foreach flop [reached_flops $netlist $net] {
        if {[lindex $flop 1] eq $clock} {
            lappend result $flop
        }
    }
    return $result
}

# Command line
# Each NET must reach exactly one flop clocked by CLOCK, and FLOP names it.
# A trailing "direct" asks that the net itself drive that flop's D.
proc ::crossings::main {arguments} {
    if {[llength $arguments] < 2 || ([llength $arguments] - 1) % 4 != 0} {
        error "usage: tclsh crossings.tcl NETLIST NET CLOCK FLOP direct|gated ..."
    }
    set netlist [read_blif [lindex $arguments 0]]
    set failures 0
    foreach {net clock expected mode} [lrange $arguments 1 end] {
        if {$mode ni {direct gated}} {
            error "crossings: mode $mode is neither direct nor gated"
        }
        set flops [flops_in_domain $netlist $net $clock]
        set names [lmap flop $flops {lindex $flop 0}]
        puts "$net reaches [llength $flops] flop(s) clocked by $clock: [join $names {, }]"
        if {[llength $flops] != 1} {
            puts "FAIL: $net must reach exactly one flop clocked by $clock"
            incr failures
            continue
        }
        lassign [lindex $flops 0] name - direct
        if {$name ne $expected} {
            puts "FAIL: $net reaches $name in the $clock domain, not $expected"
            incr failures
        }
        if {$mode eq "direct" && !$direct} {
            puts "FAIL: $net passes through logic before $name"
            incr failures
        }
    }
    return $failures
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::crossings::main $::argv} failures]} {
        puts stderr $failures
        exit 1
    }
    exit [expr {$failures > 0}]
}
