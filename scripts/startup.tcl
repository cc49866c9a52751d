# Start-up figures: time from enable until both currents stay within 1% of their settled value

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] design.tcl]

namespace eval ::startup {
    variable window 10e-6
    variable smoothing 2e-6
    variable grid 10e-9
    variable band 0.01
    variable design_tolerance 0.03
    # st counts as low below this fraction of vdd, well under the injectors' threshold
    variable st_low 0.1
}

# Mean and drift over the last window
# The mean is taken by the trapezoid rule, since the simulator's steps are uneven.
# The drift is the change from the start of the window to its end, relative to the mean.
proc ::startup::window_mean {times values} {
    variable window
    set end [lindex $times end]
    set start [expr {$end - $window}]
    if {[lindex $times 0] > $start} {
        error "startup: the run is shorter than the [expr {$window * 1e6}] us window"
    }
    set area 0.0
    set first {}
    set last_time {}
    set last_value {}
    foreach time $times value $values {
        if {$time < $start} {
            set last_time $time
            set last_value $value
            continue
        }
        if {$first eq {}} {
            if {$last_time eq {}} {
                set first $value
            } else {
                set first [expr {$last_value + ($value - $last_value) * ($start - $last_time) / ($time - $last_time)}]
            }
            set last_time $start
            set last_value $first
        }
        set area [expr {$area + 0.5 * ($value + $last_value) * ($time - $last_time)}]
        set last_time $time
        set last_value $value
    }
    set mean [expr {$area / $window}]
    if {$mean == 0} {
        return [list $mean 0.0]
    }
    return [list $mean [expr {([lindex $values end] - $first) / $mean}]]
}

# Moving average over the smoothing time, on a uniform grid
# The rings' switching puts a ripple at their frequency on each generator current.
# The average spans more than one period of a reference ring at 0.8 MHz, the
# slowest that the specification accepts, so the band judges the current's level
# and not its ripple. The trace is taken as linear between samples and resampled
# every grid step, and the average starts one smoothing time into the run.
proc ::startup::moving_average {times values} {
    variable smoothing
    variable grid
    set origin [lindex $times 0]
    set end [lindex $times end]
    if {$end - $origin < 2 * $smoothing} {
        error "startup: the run is shorter than twice the [expr {$smoothing * 1e6}] us smoothing time"
    }

    # resample
    set uniform {}
    set j 0
    set last [expr {[llength $times] - 1}]
    set steps [expr {int(floor(($end - $origin) / $grid))}]
    for {set k 0} {$k <= $steps} {incr k} {
        set time [expr {$origin + $k * $grid}]
        while {$j < $last - 1 && [lindex $times $j+1] < $time} {
            incr j
        }
        set t0 [lindex $times $j]
        set t1 [lindex $times $j+1]
        set v0 [lindex $values $j]
        set v1 [lindex $values $j+1]
        lappend uniform [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }

    # running trapezoid sum over the window
    set width [expr {int(round($smoothing / $grid))}]
    set sum 0.0
    for {set k 1} {$k <= $width} {incr k} {
        set sum [expr {$sum + 0.5 * ([lindex $uniform $k] + [lindex $uniform $k-1])}]
    }
    set averaged_times [list [expr {$origin + $width * $grid}]]
    set averaged [list [expr {$sum / $width}]]
    for {set k [expr {$width + 1}]} {$k <= $steps} {incr k} {
        set back [expr {$k - $width}]
        set sum [expr {$sum + 0.5 * ([lindex $uniform $k] + [lindex $uniform $k-1])
                       - 0.5 * ([lindex $uniform $back] + [lindex $uniform $back-1])}]
        lappend averaged_times [expr {$origin + $k * $grid}]
        lappend averaged [expr {$sum / $width}]
    }
    return [list $averaged_times $averaged]
}

# Settling time of one current
# The time from enable until the trace last leaves the band around its window mean,
# interpolated between samples. A trace that leaves the band in its last step never
# settled and is charged the whole run.
proc ::startup::settle_time {times values enable mean} {
    variable band
    set limit [expr {abs($band * $mean)}]
    set outside -1
    set index 0
    foreach time $times value $values {
        if {$time >= $enable && abs($value - $mean) > $limit} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return 0.0
    }
    if {$outside == [llength $times] - 1} {
        return [expr {[lindex $times end] - $enable}]
    }
    set time_out [lindex $times $outside]
    set time_in [lindex $times [expr {$outside + 1}]]
    set excess_out [expr {abs([lindex $values $outside] - $mean) - $limit}]
    set excess_in [expr {abs([lindex $values [expr {$outside + 1}]] - $mean) - $limit}]
    set crossing [expr {$time_out + ($time_in - $time_out) * $excess_out / ($excess_out - $excess_in)}]
    return [expr {max($crossing, $enable) - $enable}]
}

# Figures of one run
# path holds time, PTAT current, reference current and st. A current whose window mean
# lies more than 3% from its design value has not started, and a run that ends with st
# high still has its start-up injecting. Either is charged the whole run after enable,
# which fails the row with a figure rather than leaving a hole.
proc ::startup::figures {path enable ptat_design reference_design vdd} {
    variable design_tolerance
    variable st_low
    lassign [measure::read_table $path 4] times ptat reference st
    set run [expr {[lindex $times end] - $enable}]
    if {$run <= 0} {
        error "startup: $path ends before enable"
    }

    set st_end [lindex $st end]
    set st_high [expr {$st_end > $st_low * $vdd}]

    set result [dict create st_end_v $st_end st_high $st_high]
    set worst 0.0
    foreach name {ptat reference} values [list $ptat $reference] design [list $ptat_design $reference_design] {
        lassign [window_mean $times $values] mean drift
        set started [expr {$design != 0 && abs($mean - $design) <= $design_tolerance * abs($design)}]
        if {$started && !$st_high} {
            lassign [moving_average $times $values] averaged_times averaged
            set settle [settle_time $averaged_times $averaged $enable $mean]
        } else {
            set settle $run
        }
        set worst [expr {max($worst, $settle)}]
        dict set result ${name}_mean $mean
        dict set result ${name}_design $design
        dict set result ${name}_drift $drift
        dict set result ${name}_started $started
        dict set result ${name}_settle $settle
    }
    dict set result settle $worst
    return $result
}

proc ::startup::report {figures} {
    foreach name {ptat reference} {
        puts "${name}_final_ua = [format %.4f [expr {[dict get $figures ${name}_mean] * 1e6}]]"
        puts "${name}_design_ua = [format %.4f [expr {[dict get $figures ${name}_design] * 1e6}]]"
        puts "${name}_drift_pct = [format %.3g [expr {[dict get $figures ${name}_drift] * 100}]]"
        if {![dict get $figures ${name}_started]} {
            puts "${name}_not_started = 1"
        }
        puts "${name}_settle_us = [format %.2f [expr {[dict get $figures ${name}_settle] * 1e6}]]"
    }
    puts "st_end_v = [format %.4f [dict get $figures st_end_v]]"
    puts "settle_us = [format %.2f [expr {[dict get $figures settle] * 1e6}]]"
}

# Bench use: tclsh scripts/startup.tcl after the startup deck, in its run folder
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set enable 12e-6
    set temperature $env(SIGNOFF_TEMP)
    set corner $env(SIGNOFF_RES)
    set figures [startup::figures [file join $env(SIGNOFF_DIR) currents.txt] $enable \
        [design::ptat_current $temperature $corner] \
        [design::reference_current $temperature $corner $env(SIGNOFF_VREF)] $env(SIGNOFF_VDD)]
    startup::report $figures
}
