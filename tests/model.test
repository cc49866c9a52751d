package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Least squares

test least_squares_quadratic {an exact quadratic gives its coefficients back} -body {
    set rows {}
    foreach x {-67 -27 13 53 98} {
        lappend rows [list 1.0 [expr {3.0 - 0.02 * $x + 4e-5 * $x * $x}] 1.0 $x [expr {$x * $x}]]
    }
    lassign [model::least_squares $rows] c0 c1 c2
    list [near $c0 3.0 1e-9] [near $c1 -0.02 1e-9] [near $c2 4e-5 1e-7]
} -result {1 1 1}

test least_squares_weights {a weighted row counts for more} -body {
    set rows {{1.0 1.0 1.0} {1.0 3.0 1.0} {10.0 3.0 1.0}}
    expr {[lindex [model::least_squares $rows] 0] > 2.9}
} -result 1

test least_squares_singular {two equal columns fail} -body {
    model::least_squares {{1.0 1.0 1.0 1.0} {1.0 2.0 2.0 2.0}}
} -returnCodes error -match glob -result {*singular*}

# Ring fit

test ring_fit_known {periods from known a, b and d give them back at each temperature} -body {
    set records {}
    foreach celsius $model::ring_temperatures a {2.5e-13 2.7e-13 3.0e-13} d {-1e-9 -6e-9 -14e-9} {
        foreach amps $model::ring_currents {
            set period [expr {($a - 2e-14 * log($amps / 1e-6)) / $amps + $d}]
            lappend records [list $celsius $amps $period]
        }
    }
    lassign [model::fit_ring $records] fit worst
    list [near [dict get $fit RING_A_MIDDLE] 2.7e-13 1e-6] [near [dict get $fit RING_B_HOT] -2e-14 1e-5] \
        [near [dict get $fit RING_D_COLD] -1e-9 1e-4] [expr {$worst < 1e-6}]
} -result {1 1 1 1}

# Records

test records_known {tagged lines give their numbers, others are skipped} -body {
    model::records "ring -40 0.3e-6 9.04E-07\nnoise\nring 125 1.3e-6 2.1e-7\n" ring 3
} -result {{-40 0.3e-6 9.04E-07} {125 1.3e-6 2.1e-7}}

test records_garbled {a tagged line that is not numeric fails} -body {
    model::records "ring -40 0.3e-6 failed\n" ring 3
} -returnCodes error -match glob -result {*not numeric*}

test records_short {a tagged line with a missing value fails} -body {
    model::records "generator 27 8.8e-7 4.1e-7 0.076\n" generator 5
} -returnCodes error -match glob -result {*4 values, not 5*}

# Sweep figures

proc sweep_with {prefix values} {
    set sweep [dict create]
    set k 0
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
        dict set sweep ${prefix}_[model::figure_name $celsius] [lindex $values $k]
        incr k
    }
    return $sweep
}

test sweep_missing {a temperature that the sweep did not print fails} -body {
    set sweep [sweep_with count [lrepeat 34 2000]]
    dict unset sweep count_t55
    model::sweep_pairs $sweep count
} -returnCodes error -match glob -result {*no count_t55*}

# A straight line through 0 and 100 C with one point 3 counts off, at 10 counts a
# degree, reads 0.3 C off there, above or below in either order.
test worst_error_high {one count above the line gives its error and sign} -body {
    set values {}
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
        lappend values [expr {2000 + 10 * $celsius + ($celsius == -40 ? 3 : 0)}]
    }
    format %.3f [model::worst_error [model::sweep_pairs [sweep_with count $values] count]]
} -result 0.300

test worst_error_low {one count below the line at the other end} -body {
    set values {}
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
        lappend values [expr {2000 + 10 * $celsius - ($celsius == 125 ? 3 : 0)}]
    }
    format %.3f [model::worst_error [model::sweep_pairs [sweep_with count $values] count]]
} -result -0.300

# Generator residuals

test residuals_known {the runs' mean ratio and worst difference against the equations} -body {
    set env(SIGNOFF_VREF) 0.3
    set fit [dict create PTAT_UNITS 5 REFERENCE_UNITS 21 UNIT_OHMS 34671.0 UNIT_TC1 1.65e-4 UNIT_TC2 4e-7 \
        VRP_UT 3.0 VRP_UT_TC1 -6.7e-4 VRP_UT_TC2 2.3e-6 PTAT_COPY 2.0 REFERENCE_COPY 1.0]
    set records {}
    foreach celsius {-40 125} scale {1.01 0.99} {
        lappend records [list $celsius [expr {$scale * [model::ptat_current $fit $celsius]}] \
            [expr {1.02 * [model::reference_current $fit $celsius]}] 0 0]
    }
    lmap value [model::generator_residuals $fit $records] {format %.4f $value}
} -result {1.0000 1.0000 1.0200 2.0000}

cleanupTests
