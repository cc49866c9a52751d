package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
set script [file join $here .. layout merge_units.tcl]
set cases [file join $here cases]
set out [signals::folder merge_units]

proc merged {case} {
    set target [file join $::out $case]
    exec tclsh $::script [file join $::cases $case] $target
    set channel [open $target]
    set text [read $channel]
    close $channel
    return $text
}

# Units and dummies

test merge-units-parallel {two units on the same nets become one device with m=2 and their mean junctions} -body {
    set text [merged units.spice]
    list [regexp -line {^X0 d1 g s vss sg13_lv_nmos ad=6.8e-12 as=3.5e-12 pd=4e-05 ps=3e-05 w=20u l=1u m=2 pre_layout=0$} $text] \
        [regexp -all -line {^X1 } $text]
} -result {1 0}

test merge-units-apart {a unit on another drain and a unit of another width stay devices of their own} -body {
    set text [merged units.spice]
    list [regexp -line {^X2 d2 g s vss .* m=1 } $text] [regexp -line {^X4 d1 g s vss .* w=10u l=1u m=1 } $text]
} -result {1 1}

test merge-units-dummies {shorted MOS and resistor dummies are dropped, the rest is kept} -body {
    set text [merged units.spice]
    list [regexp -all -line {^X3 } $text] [regexp -all -line {^X6 } $text] \
        [regexp -line {^X5 s rb vss rppd} $text] [regexp -line {^Cw0 d1 g 1.5e-15$} $text] \
        [regexp -line {^\.subckt pair vdd vss g d1 d2$} $text] [regexp -line {^\.ends pair$} $text]
} -result {0 0 1 1 1 1}

# Bad input

test merge-units-garbled {a value that cannot be read fails} -body {
    catch {merged units_garbled.spice} message
    string match *forty* $message
} -result 1

test merge-units-missing {a missing netlist fails} -body {
    catch {exec tclsh $::script [file join $::cases no_such.spice] [file join $::out none.spice]}
} -result 1

test merge-units-empty {a file with no subcircuit body fails} -body {
    catch {exec tclsh $::script [file join $::cases empty.txt] [file join $::out empty.spice]}
} -result 1

cleanupTests
