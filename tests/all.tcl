# Runs every tcltest file here and fails on any failure that is not a listed miss

package require tcltest

set here [file dirname [file normalize [info script]]]

# Known misses
# A case that fails for a reason we have not mended yet stays in, and is named in
# known_misses.txt with that reason. It is printed but does not fail the run.
set known {}
set list_file [file join $here known_misses.txt]
if {[file exists $list_file]} {
    set channel [open $list_file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*([^#\s]\S*)} $line -> name]} {
            lappend known $name
        }
    }
    close $channel
}

# Count every test and note each failure by name
set failed {}
set total 0
rename ::tcltest::test ::tcltest::test_original
proc ::tcltest::test {name args} {
    incr ::total
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::test_original $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

# A file that stops with an error counts as a failure of its own
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    puts "[file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        lappend broken [file tail $file]
    }
}

set misses {}
set unexpected {}
foreach name $failed {
    if {$name in $known} {
        lappend misses $name
    } else {
        lappend unexpected $name
    }
}
foreach name $misses {
    puts "listed miss: $name"
}
foreach name [concat $unexpected $broken] {
    puts "FAILED: $name"
}
set failures [expr {[llength $unexpected] + [llength $broken]}]
if {$total == 0} {
    puts "FAILED: no test ran"
    incr failures
}
puts "[expr {$total - [llength $failed]}] passed, $failures failed"
exit [expr {$failures > 0}]
