# Stand-in for ngspice in the supply tests, called as "ngspice -b DECK"
#
# It writes the rings of a ratio deck as square waves, the reference at 1.5 MHz so
# that one run of sim::ratio suffices, and the PTAT ring at a ratio of
# 2 + T/250 + (vdd - 1.2)(0.1 + T/1000), and prints a rusage line of 0.5 s.
# SUPPLY_FAKE_FAIL names a run that stops with an error. Where SUPPLY_FAKE_BUSY
# names a folder, each run holds a file there for 0.3 s and notes how many it
# saw, so that a test can count the runs at once.

source [file join [file dirname [file normalize [info script]]] .. signals.tcl]

set deck [lindex $argv end]
set name [file rootname [file tail $deck]]
set channel [open $deck]
set text [read $channel]
close $channel

if {[info exists env(SUPPLY_FAKE_FAIL)] && $env(SUPPLY_FAKE_FAIL) eq $name} {
    puts "Error: planted stop in $name"
    exit 1
}

# Runs at once
if {[info exists env(SUPPLY_FAKE_BUSY)]} {
    set mark [file join $env(SUPPLY_FAKE_BUSY) $name.busy]
    signals::write_text $mark ""
    set count [llength [glob -directory $env(SUPPLY_FAKE_BUSY) *.busy]]
    set log [open [file join $env(SUPPLY_FAKE_BUSY) counts.txt] a]
    puts $log $count
    close $log
    after 300
    file delete $mark
}

# Rings as square waves up to the stop time
regexp -line {^\.temp (\S+)$} $text -> temperature
regexp -line {^\.param vdd=(\S+)$} $text -> vdd
regexp -line {^tran 10n (\S+) 0 5n$} $text -> stop
regexp -line {^wrdata (\S+) } $text -> path
set ratio [expr {2 + $temperature / 250.0 + ($vdd - 1.2) * (0.1 + $temperature / 1000.0)}]
signals::write_table $path $stop [list [signals::square 1.5e6 0.5e-6 $stop] [signals::square [expr {$ratio * 1.5e6}] 0.1e-6 $stop]]
puts "stand-in run of $name at $temperature C and $vdd V"
puts "Total analysis time (seconds) = 0.5"
