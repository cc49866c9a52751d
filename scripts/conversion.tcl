# Conversion figures from the ring outputs and the count that the deck printed
#
# The window closes eight reference cycles before done, and done is the last
# reference edge before data_valid rises (the clk crossing takes a few 50 ns clk
# cycles, less than one reference period). We compare the count with 128 times the
# ratio over the last 32 reference cycles of the window, so a window that opens
# before the rings settle shows as a count error.

source [file join [file dirname [info script]] measure.tcl]

set folder $env(SIGNOFF_DIR)
set window 128
set settled_cycles 32
set tail_cycles 8

# count from the deck
set channel [open [file join $folder run.log]]
set log [read $channel]
close $channel
if {![regexp -line {^count = ([0-9.e+]+)$} $log -> count]} {
    error "conversion: the deck printed no count"
}

# edges
set table [measure::read_table [file join $folder clocks.txt] 4]
lassign $table times reference ptat valid
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set reference_edges [measure::rising_edges $times $reference $level]
set ptat_edges [measure::rising_edges $times $ptat $level]
set valid_edges [measure::rising_edges $times $valid $level]
if {[llength $valid_edges] != 1} {
    error "conversion: data_valid rose [llength $valid_edges] times"
}
set t_valid [lindex $valid_edges 0]

# window close edge
set done_index -1
foreach edge $reference_edges {
    if {$edge < $t_valid} { incr done_index }
}
set close_index [expr {$done_index - $tail_cycles}]
if {$close_index < $settled_cycles} {
    error "conversion: only [expr {$done_index + 1}] reference edges before data_valid"
}
set close [lindex $reference_edges $close_index]
set period [expr {[lindex $reference_edges $done_index] - [lindex $reference_edges [expr {$done_index - 1}]]}]
if {$t_valid - [lindex $reference_edges $done_index] > $period} {
    error "conversion: data_valid came more than one reference period after the last edge"
}

set ratio [measure::ratio_over $reference_edges $ptat_edges $settled_cycles $close]
set f_ref [measure::frequency $reference_edges [lindex $reference_edges [expr {$close_index - $settled_cycles}]] $close]
puts "ratio = [format %.6f $ratio]"
puts "expected_count = [format %.3f [expr {$window * $ratio}]]"
puts "count_error = [format %.3f [expr {abs($count - $window * $ratio)}]]"
puts "fref_mhz = [format %.4f [expr {$f_ref / 1e6}]]"
