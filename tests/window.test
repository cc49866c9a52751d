package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts window.tcl]
set cases [file join $here cases]

proc read_log {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Margin in units of 8 UT
# 8 UT is 0.206919 V at 27 C, 0.160731 V at -40 C, 0.274479 V at 125 C and
# 0.188306 V at 0 C.

test window-margin-known {0.30 and 0.25 V at 27 C leave 1.2082 times 8 UT} -body {
    format %.4f [window::margin 27 0.30 0.25]
} -result 1.2082

test window-margin-both-orders {the smaller voltage sets the margin in either order} -body {
    list [format %.4f [window::margin 27 0.30 0.25]] [format %.4f [window::margin 27 0.25 0.30]]
} -result {1.2082 1.2082}

test window-margin-temperature {the same 0.2 V is a larger margin cold than hot} -body {
    list [format %.4f [window::margin -40 0.2 0.3]] [format %.4f [window::margin 125 0.3 0.2]]
} -result {1.2443 0.7287}

test window-margin-kelvin {0 C is 273.15 K, not zero} -body {
    format %.4f [window::margin 0 0.2 0.3]
} -result 1.0621

test window-margin-negative {an output device with reversed voltage gives a negative margin} -body {
    expr {[window::margin 27 -0.05 0.3] < 0}
} -result 1

test window-worst-both-orders {the worst of unequal margins is the same in either order} -body {
    list [window::worst {1.30 1.20 1.25}] [window::worst {1.25 1.20 1.30}]
} -result {1.20 1.20}

test window-worst-empty {no margins fail} -body {
    window::worst {}
} -returnCodes error -match glob -result {*no margins*}

test window-below-zero {a temperature below absolute zero fails} -body {
    window::margin -300 0.2 0.3
} -returnCodes error -match glob -result {*below absolute zero*}

# Probe values from the deck's output

test window-values {the echoed probes are read as numbers} -body {
    window::read_values window_t125_1v32 "out_low = 3.214560e-01\nout_high = 2.912500e-01\nvr = 2.999870e-01\n"
} -result {out_low 3.214560e-01 out_high 2.912500e-01 vr 2.999870e-01}

test window-values-truncated {an output that stops before vr fails} -body {
    window::read_values window_t125_1v32 [read_log window_truncated.log]
} -returnCodes error -match glob -result {*printed no vr*}

test window-values-garbled {a garbled probe value fails} -body {
    window::read_values window_t125_1v32 [read_log window_garbled.log]
} -returnCodes error -match glob -result {*out_high = 2.9#1250e-01, not a number*}

test window-values-empty {an empty output fails} -body {
    window::read_values window_t125_1v32 [read_log empty.txt]
} -returnCodes error -match glob -result {*printed no out_low*}

cleanupTests
