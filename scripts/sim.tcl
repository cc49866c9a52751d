# ngspice runs for the command benches: the analog core at a chosen temperature and supply

source [file join [file dirname [info script]] measure.tcl]

namespace eval ::sim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc ::sim::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "sim: $name is not set; run this through signoff"
    }
    return $::env($name)
}

proc ::sim::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Header with its temperature and supply replaced
proc ::sim::header {temperature vdd} {
    set text [read_file [environment SIGNOFF_HEADER]]
    if {![regsub -line {^\.temp .*$} $text ".temp $temperature" text]} {
        error "sim: the header has no .temp line"
    }
    if {![regsub -line {^\.param vdd=.*$} $text ".param vdd=$vdd" text]} {
        error "sim: the header has no vdd parameter"
    }
    return $text
}

# Run one deck in the bench folder; an ngspice error or a missing output fails
proc ::sim::run {name text} {
    variable root
    set folder [environment SIGNOFF_DIR]
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        error "sim: ngspice failed on $name, see $log"
    }
    set output [read_file $log]
    foreach pattern {{(?i)^error} {(?i)timestep too small} {(?i)no such vector}} {
        if {[regexp -line $pattern $output line]} {
            error "sim: $name: $line (see $log)"
        }
    }
    return $output
}

# The analog core with its ring outputs loaded by standard cells
# en is high from the start, so the operating point is the settled state of the
# generators and the ring biases. The .ic lines kick one node of each ring during
# that operating point, so both rings leave their balanced DC state at once.
proc ::sim::core_deck {temperature vdd control {extra ""}} {
    variable root
    return [join [list \
        "* Fentherm analog core at $temperature C and $vdd V" \
        [header $temperature $vdd] \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include [file join $root benches analog_core.inc]" \
        "ven en_drive 0 $vdd" \
        ".ic v(xdut.xring_ref.x1)=0 v(xdut.xring_ptat.x1)=0" \
        $extra \
        ".control" \
        {*}$control \
        ".endc" \
        ".end"] \n]
}

# Frequency ratio of the rings, started from the settled operating point
# The ratio is taken over the last `cycles` reference periods. The first run is
# long enough for a reference ring at 1.2 MHz. A slower ring leaves too few edges,
# and the run is repeated long enough for 0.8 MHz, the slowest that the
# specification accepts, so a ring slower still fails with too few edges. The
# 5 ns step limit keeps the stage ramps accurate.
proc ::sim::ratio {name temperature vdd {cycles 6} {extra ""}} {
    set table_file [file join [environment SIGNOFF_DIR] clocks_$name.txt]
    foreach slowest {1.2e6 0.8e6} {
        set stop [expr {0.5e-6 + ($cycles + 2) / $slowest}]
        set control [list "save clk_ref clk_ptat" "tran 10n $stop 0 5n" "set wr_singlescale" "wrdata $table_file clk_ref clk_ptat"]
        run $name [core_deck $temperature $vdd $control $extra]
        if {![catch {table_ratio $table_file [expr {$vdd / 2.0}] $cycles} result options]} {
            return $result
        }
        if {[dict get $options -errorcode] ne {SIM EDGES}} {
            return -options $options $result
        }
    }
    return -options $options $result
}

# Ratio and reference frequency of a clocks table (time, clk_ref, clk_ptat)
# The window ends one reference edge before the last, so that a PTAT edge
# follows its end.
proc ::sim::table_ratio {table_file level cycles} {
    set table [measure::read_table $table_file 3]
    lassign [measure::clock_edges $table $level] reference_edges ptat_edges
    if {[llength $reference_edges] < $cycles + 2} {
        return -code error -errorcode {SIM EDGES} \
            "sim: only [llength $reference_edges] reference edges in $table_file, [expr {$cycles + 2}] needed"
    }

    set end [lindex $reference_edges end-1]
    set ratio [measure::ratio_over $reference_edges $ptat_edges $cycles $end]
    set start [lindex $reference_edges end-[expr {$cycles + 1}]]
    set reference_frequency [measure::frequency $reference_edges $start $end]
    return [list $ratio $reference_frequency]
}

# Operating point values that a list of control lines echoes as "name = value"
# A plain op stops at some temperatures, with both rings balanced at mid-rail. The
# operating point of a short transient has the rings kicked by the .ic lines and
# converges, so the probes read the first point of a 10 ns run.
proc ::sim::op_values {name temperature vdd control} {
    set output [run $name [core_deck $temperature $vdd [list "tran 1n 10n" {*}$control]]]
    set values {}
    foreach {line key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $output] {
        dict set values $key $value
    }
    return $values
}
