# fentherm_ctrl through the stock ORFS flow, then its routed timing at each corner of the flow

namespace eval ::flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable work [file join $root build flow]
    variable config [file join $root flow config.mk]
    variable sdc [file join $root flow fentherm_ctrl.sdc]
    variable flow_minutes 15
    variable session_minutes 2
}

# Values that ORFS's print-NAME targets give as "NAME: value"
proc ::flow::read_variables {names text} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name: (.*)$" $text -> value] || [string trim $value] eq ""} {
            error "flow: ORFS gave no $name"
        }
        dict set values $name [string trim $value]
    }
    return $values
}

# Markers in detailed routing's DRC report, which is empty for a clean route
# Each marker is a "violation type" line, an optional "srcs" line and a "bbox"
# line. The count must equal the last one in the routing log, so that a report
# cut short at a marker's end still fails.
proc ::flow::read_drc {report log} {
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.$} $log]} {
        error "flow: the routing log has no end of detailed routing"
    }
    set logged [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $log]
    if {![llength $logged]} {
        error "flow: the routing log gives no number of violations"
    }
    set expected [lindex $logged end]

    set markers 0
    set open 0
    set number 0
    foreach line [split $report \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            if {$open} {
                error "flow: DRC marker before line $number has no bbox"
            }
            set open 1
            incr markers
        } elseif {$open && [regexp {^\s+srcs:} $line]} {
            continue
        } elseif {$open && [regexp {^\s+bbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+$} $line]} {
            set open 0
        } else {
            error "flow: DRC report line $number is not part of a marker: $line"
        }
    }
    if {$open} {
        error "flow: DRC report ends inside a marker"
    }
    if {$markers != $expected} {
        error "flow: DRC report holds $markers markers, the routing log $expected"
    }
    return $markers
}

# Named figures of a report that ends in its own closing line
proc ::flow::read_report {what text closing names pattern} {
    set lines [split [string trimright $text] \n]
    if {[lindex $lines end] ne $closing} {
        error "flow: the $what ends before \"$closing\""
    }
    set values {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (.*)$" $text]
        if {![llength $found]} {
            error "flow: the $what gives no $name"
        }
        if {[llength $found] > 2} {
            error "flow: the $what gives $name more than once"
        }
        set value [lindex $found 1]
        if {![regexp $pattern $value]} {
            error "flow: the $what gives $name = $value, not a number"
        }
        dict set values $name $value
    }
    return $values
}

# Slacks of one corner, taken through the built clock tree
# A path that starts from an ideal clock leaves the tree's skew out of its
# slack, so one such line fails the report, and a report must show at least one
# propagated clock.
proc ::flow::read_timing {corner text} {
    if {![regexp -line "^corner = $corner$" $text]} {
        error "flow: the timing report is not for the $corner corner"
    }
    if {[regexp -line {^.*clock network delay \(ideal\).*$} $text line]} {
        error "flow: the $corner timing report times an ideal clock: [regsub -all {\s+} [string trim $line] " "]"
    }
    set slacks [read_report "$corner timing report" $text "end of timing report" \
        {setup_slack_ns hold_slack_ns} {^-?\d+\.\d+$}]
    if {![regexp -line {clock network delay \(propagated\)} $text]} {
        error "flow: the $corner timing report shows no propagated clock"
    }
    return $slacks
}

proc ::flow::read_antennas {text} {
    return [dict get [read_report "antenna report" $text "end of antenna report" antenna_nets {^\d+$}] antenna_nets]
}

# The worst of each slack over the corners, {corner {name slack ...} ...}
proc ::flow::worst {timing} {
    if {![dict size $timing]} {
        error "flow: no corner was timed"
    }
    set worst {}
    foreach name {setup_slack_ns hold_slack_ns} {
        set slacks {}
        dict for {corner values} $timing {
            lappend slacks [dict get $values $name]
        }
        dict set worst $name [tcl::mathfunc::min {*}$slacks]
    }
    return $worst
}

proc ::flow::read_file {path} {
    if {![file exists $path]} {
        error "flow: [file tail $path] is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A command under a time-out, with its output in a log
proc ::flow::run {minutes log args} {
    set seconds [expr {$minutes * 60}]
    if {[catch {exec timeout --kill-after=30 $seconds {*}$args > $log 2>@1} message options]} {
        set tail [join [lrange [split [string trimright [read_file $log]] \n] end-30 end] \n]
        set code [lindex [dict get $options -errorcode] end]
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && $code == 124} {
            error "flow: [file tail $log] timed out after $minutes minutes\n$tail"
        }
        error "flow: [file tail $log] failed: $message\n$tail"
    }
    return [read_file $log]
}

# The folder that Tcl falls back on for temporary files when TMPDIR is unset
proc ::flow::system_tmpdir {} {
    unset -nocomplain ::env(TMPDIR)
    close [file tempfile path]
    file delete $path
    return [file dirname $path]
}

proc ::flow::settings {orfs names log} {
    variable work
    set targets [lmap name $names {string cat print- $name}]
    return [read_variables $names [run 1 [file join $work $log] {*}$orfs {*}$targets]]
}

proc ::flow::main {} {
    variable root
    variable work
    variable config
    variable sdc
    variable flow_minutes
    variable session_minutes

    foreach tool {make openroad timeout} {
        if {[auto_execok $tool] eq ""} {
            error "flow: $tool is not on the PATH"
        }
    }
    if {![info exists ::env(FLOW_HOME)] || ![file exists [file join $::env(FLOW_HOME) Makefile]]} {
        error "flow: FLOW_HOME does not lead to ORFS's flow"
    }

    # Yosys's abc hangs with a long TMPDIR where TERM is unset or dumb, so we
    # give it the system's own temporary folder. The outer make's flags and
    # variables would reach ORFS's make through the environment, so we clear them.
    set ::env(TMPDIR) [system_tmpdir]
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }

    # ORFS does not rebuild a step for every change to config.mk, so each run
    # starts from an empty folder.
    file delete -force $work
    file mkdir $work
    cd $work
    set orfs [list make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=2]

    # Flow to 6_final
    run $flow_minutes [file join $work flow.log] {*}$orfs

    # Folders and corners as ORFS set them
    set settings [settings $orfs {CORNERS RESULTS_DIR REPORTS_DIR LOG_DIR} variables.log]
    set corners [dict get $settings CORNERS]
    foreach corner {slow fast} {
        if {$corner ni $corners} {
            error "flow: the flow's CORNERS, $corners, leave out $corner"
        }
    }
    set libraries [lmap corner $corners {string cat [string toupper $corner] _LIB_FILES}]
    set settings [dict merge $settings [settings $orfs $libraries libraries.log]]

    # Routing and antennas
    set drc [read_drc [read_file [file join [dict get $settings REPORTS_DIR] 5_route_drc.rpt]] \
        [read_file [file join [dict get $settings LOG_DIR] 5_2_route.log]]]
    set ::env(FLOW_RESULTS) [dict get $settings RESULTS_DIR]
    set antennas [read_antennas [run $session_minutes [file join $work antennas.log] \
        openroad -no_init -no_splash -exit [file join $root flow antennas.tcl]]]

    # Timing at each corner, one corner a session
    set ::env(FENTHERM_SDC) $sdc
    set timing {}
    foreach corner $corners library $libraries {
        set ::env(FLOW_CORNER) $corner
        set ::env(FLOW_LIBERTY) [dict get $settings $library]
        dict set timing $corner [read_timing $corner [run $session_minutes [file join $work timing_$corner.log] \
            openroad -no_init -no_splash -exit [file join $root flow sta.tcl]]]
    }
    set worst [worst $timing]

    puts "violations = [expr {$drc + $antennas}]"
    puts "setup_slack_ns = [dict get $worst setup_slack_ns]"
    puts "hold_slack_ns = [dict get $worst hold_slack_ns]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr $message
        exit 1
    }
}
