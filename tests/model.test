package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts model.tcl]
set cases [file join $here cases]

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

proc ring_records {} {
    set records {}
    foreach celsius $model::ring_temperatures a {2.5e-13 2.7e-13 3.0e-13} d {-1e-9 -6e-9 -14e-9} {
        foreach amps $model::ring_currents {
            set period [expr {($a - 2e-14 * log($amps / 1e-6)) / $amps + $d}]
            lappend records [list $celsius $amps $period]
        }
    }
    return $records
}

test ring_fit_known {periods from known a, b and d give them back at each temperature} -body {
    lassign [model::fit_ring [ring_records]] fit worst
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
    model::records "generator 27 8.8e-7 4.1e-7\n" generator 4
} -returnCodes error -match glob -result {*3 values, not 4*}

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

# Generator fit
# model_generators.log is written in the form of the generator run's log. Its
# currents and unit are computed from R0 34.6 kohm (TC1 1.7e-4, TC2 4e-7), a PTAT
# gain of 1.2 (TC1 -2e-4, TC2 1e-6) and a reference gain of 0.0475 (TC1 1e-5), and
# printed to ngspice's digits.

proc generator_records {name} {
    model::run_records [measure::read_text [file join $::cases $name] test] generators generator 4 5
}

proc known_fit {} {
    dict create UNIT_OHMS 34600.0 UNIT_TC1 1.7e-4 UNIT_TC2 4e-7 VREF 0.3 \
        PTAT_GAIN 1.2 PTAT_GAIN_TC1 -2e-4 PTAT_GAIN_TC2 1e-6 \
        REFERENCE_GAIN 0.0475 REFERENCE_GAIN_TC1 1e-5 REFERENCE_GAIN_TC2 0.0
}

test generators_known {a run's log gives its unit and both gains back} -body {
    set fit [model::fit_generators [generator_records model_generators.log] 0.3]
    list [near [dict get $fit UNIT_OHMS] 34600.0 1e-5] [near [dict get $fit UNIT_TC1] 1.7e-4 1e-3] \
        [near [dict get $fit PTAT_GAIN] 1.2 1e-5] [near [dict get $fit PTAT_GAIN_TC1] -2e-4 1e-3] \
        [near [dict get $fit PTAT_GAIN_TC2] 1e-6 1e-2] [near [dict get $fit REFERENCE_GAIN] 0.0475 1e-5] \
        [near [dict get $fit REFERENCE_GAIN_TC1] 1e-5 2e-2] [expr {abs([dict get $fit REFERENCE_GAIN_TC2]) < 1e-9}] \
        [dict get $fit VREF]
} -result {1 1 1 1 1 1 1 1 0.3}

test generators_residuals_small {the fitted equations meet the run to its printed digits} -body {
    set records [generator_records model_generators.log]
    set fit [model::fit_generators $records 0.3]
    lmap value [model::generator_residuals $fit $records] {expr {$value < 1e-3}}
} -result {1 1}

test generators_garbled {a generator line that is not numeric fails} -body {
    generator_records model_generators_garbled.log
} -returnCodes error -match glob -result {*not numeric*}

test generators_truncated {a run that printed four temperatures of five fails} -body {
    generator_records model_generators_truncated.log
} -returnCodes error -match glob -result {*4 generators runs of 5*}

# A reference string one unit short of 21 raises its current by 21/20. The fit
# follows it, since no unit count is held at its design value.
test generators_follow_the_block {a generator off its design moves its fitted gain} -body {
    set records [lmap record [generator_records model_generators.log] {
        lset record 2 [expr {[lindex $record 2] * 21.0 / 20.0}]
    }]
    set fit [model::fit_generators $records 0.3]
    list [near [dict get $fit REFERENCE_GAIN] [expr {0.0475 * 21.0 / 20.0}] 1e-5] \
        [expr {[lindex [model::generator_residuals $fit $records] 1] < 1e-3}]
} -result {1 1}

# The bench writes every parameter of the model from its runs, so none is left at a
# default of rtl/fentherm_model.sv.
test fit_sets_every_parameter {the fits name each parameter of the model and no other} -body {
    set fit [model::fit_generators [generator_records model_generators.log] 0.3]
    set fit [dict merge $fit [lindex [model::fit_ring [ring_records]] 0]]
    dict set fit SETTLE_SECONDS 1e-5
    set text [measure::read_text [file join $here .. rtl fentherm_model.sv] test]
    set parameters [lsort [lmap {line name} [regexp -all -inline {\mparameter\s+(?:\w+\s+)?(\w+)\s*=} $text] {set name}]]
    expr {[llength $parameters] > 0 && $parameters eq [lsort [dict keys $fit]]}
} -result 1

test residuals_known {the worst difference of each generator from its equation} -body {
    set fit [known_fit]
    set records {}
    foreach celsius {-40 125} scale {1.01 0.99} {
        lappend records [list $celsius [expr {$scale * [model::ptat_current $fit $celsius]}] \
            [expr {1.02 * [model::reference_current $fit $celsius]}] 34600.0]
    }
    lmap value [model::generator_residuals $fit $records] {format %.4f $value}
} -result {1.0000 2.0000}

# Agreement in degrees
# Transistor ratios from 1.8 at -40 C to 3.12 at 125 C are 0.008 a degree, so a
# model ratio 0.0048 low reads 0.6 C cold.

test difference_degrees_known {a ratio difference over the transistors' slope} -body {
    set triples {{-40 1.8 1.7952} {27 2.336 2.336} {125 3.12 3.124}}
    lmap value [model::difference_degrees $triples] {format %.3f $value}
} -result {-0.600 0.000 0.500}

test difference_degrees_flat {equal transistor ratios at both ends fail} -body {
    model::difference_degrees {{-40 2.0 2.0} {125 2.0 2.1}}
} -returnCodes error -match glob -result {*no slope*}

cleanupTests
