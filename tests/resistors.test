package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts resistors.tcl]
set cases [file join $here cases]

# Unit lines rewritten to another type
# Only the named units inside the named subcircuit change. The same prefix in
# another subcircuit is another resistor.

set netlist [join {
    ".subckt core vdd vss"
    "XRP1 s5 rp1 vss rppd w=0.5e-6 l=68e-6 m=1 b=0"
    "XRP2 rp1 q vss rppd w=0.5e-6 l=68e-6 m=1 b=0"
    "XM4 x4 n4 q vss sg13_lv_nmos w=20u l=1u ng=1 m=1"
    ".ends"
    ".subckt other vdd vss"
    "xrp1 a b vss rppd w=0.5e-6 l=68e-6 b=0 m=1"
    ".ends"
} \n]

test resistors-rewrite-known {two R_P units become rhigh units and nothing else changes} -body {
    resistors::rewrite $netlist core {XRP 2} rhigh 0.5e-6 10.61e-6
} -result [join {
    ".subckt core vdd vss"
    "XRP1 s5 rp1 vss rhigh w=0.5e-6 l=10.61e-6 m=1 b=0"
    "XRP2 rp1 q vss rhigh w=0.5e-6 l=10.61e-6 m=1 b=0"
    "XM4 x4 n4 q vss sg13_lv_nmos w=20u l=1u ng=1 m=1"
    ".ends"
    ".subckt other vdd vss"
    "xrp1 a b vss rppd w=0.5e-6 l=68e-6 b=0 m=1"
    ".ends"
} \n]

test resistors-rewrite-same-type {the design type at the design unit leaves the netlist as it was} -body {
    expr {[resistors::rewrite $netlist core {XRP 2} rppd 0.5e-6 68e-6] eq $netlist}
} -result 1

test resistors-rewrite-count {a unit count that differs from the netlist fails} -body {
    resistors::rewrite $netlist core {XRP 5} rsil 0.5e-6 2574.25e-6
} -returnCodes error -match glob -result {*2 units named XRP in core, not 5*}

test resistors-rewrite-missing-subcircuit {a subcircuit that is not there fails} -body {
    resistors::rewrite $netlist ptat_core {XRP 2} rsil 0.5e-6 2574.25e-6
} -returnCodes error -match glob -result {*0 units named XRP in ptat_core*}

test resistors-rewrite-other-unit {a unit other than the design unit fails} -body {
    resistors::rewrite [string map {l=68e-6 l=200e-6} $netlist] core {XRP 2} rsil 0.5e-6 2574.25e-6
} -returnCodes error -match glob -result {*XRP1 in core is w=0.5e-6 l=200e-6, not the design unit*}

test resistors-rewrite-other-type {a unit of another type fails} -body {
    resistors::rewrite [string map {"vss rppd" "vss rhigh"} $netlist] core {XRP 2} rsil 0.5e-6 2574.25e-6
} -returnCodes error -match glob -result {*XRP1 in core is rhigh, not rppd*}

test resistors-rewrite-garbled {a unit line without its length fails} -body {
    resistors::rewrite [string map {" l=68e-6" ""} $netlist] core {XRP 2} rsil 0.5e-6 2574.25e-6
} -returnCodes error -match glob -result {*XRP1 in core has no w or l*}

# Unit length
# 1100 ohm at 1 um and 3100 ohm at 3 um is 1000 ohm/um with 100 ohm of ends,
# so 2600 ohm takes 2.5 um.

test resistors-length-known {two points give the length of the target resistance} -body {
    format %.4f [expr {[resistors::unit_length {1e-6 3e-6} {1100 3100} 2600] * 1e6}]
} -result 2.5000

test resistors-length-grid {the length is rounded to the 5 nm grid} -body {
    format %.4f [expr {[resistors::unit_length {1e-6 3e-6} {1100 3100} 2603] * 1e6}]
} -result 2.5050

test resistors-length-falling {a resistance that does not rise with length fails} -body {
    resistors::unit_length {1e-6 3e-6} {3100 1100} 2600
} -returnCodes error -match glob -result {*does not rise*}

test resistors-length-garbled {a resistance that is not a number fails} -body {
    resistors::unit_length {1e-6 3e-6} {1100 31x0} 2600
} -returnCodes error -match glob -result {*31x0 is not a length or a resistance*}

test resistors-length-short {one point alone fails} -body {
    resistors::unit_length {1e-6} {1100} 2600
} -returnCodes error -match glob -result {*two lengths and two resistances*}

test resistors-length-negative {a target below the end resistance fails} -body {
    resistors::unit_length {1e-6 3e-6} {1100 3100} 50
} -returnCodes error -match glob -result {*needs a length of*}

# Largest node voltage of an ASCII raw file
# The first point holds -312.5 V on q and -999 A through the supply. The current
# is no node voltage, and the second point is not the operating point.

test resistors-largest-known {the largest node voltage by magnitude at the first point} -body {
    resistors::largest_voltage [file join $cases resistors_op.txt]
} -result {v(xdut.xptat.q) -3.125000000000000e+02}

test resistors-largest-garbled {a value that is not a number fails} -body {
    resistors::largest_voltage [file join $cases resistors_op_garbled.txt]
} -returnCodes error -match glob -result {*gives v(xdut.xptat.q) as -3.125x00e+02*}

test resistors-largest-truncated {a raw file cut inside the first point fails} -body {
    resistors::largest_voltage [file join $cases resistors_op_truncated.txt]
} -returnCodes error -match glob -result {*no complete first point*}

test resistors-largest-other-file {a file that is not a raw file fails} -body {
    resistors::largest_voltage [file join $cases resistors_noise.txt]
} -returnCodes error -match glob -result {*not an ASCII raw file*}

test resistors-largest-missing {a missing raw file fails} -body {
    resistors::largest_voltage [file join $cases no_such.raw]
} -returnCodes error -match glob -result {*cannot read*}

# Noise density at chosen frequencies

test resistors-noise-known {the densities at 10 Hz and 100 kHz} -body {
    resistors::noise_at [file join $cases resistors_noise.txt] {10 1e5}
} -result {8.2052154511e-08 2.4004678375e-08}

test resistors-noise-no-point {a frequency that the sweep lacks fails} -body {
    resistors::noise_at [file join $cases resistors_noise.txt] {10 1e6}
} -returnCodes error -match glob -result {*no point at 1e6 Hz*}

test resistors-noise-silent {a resistor without noise fails} -body {
    resistors::noise_at [file join $cases resistors_noise_silent.txt] {10 1e5}
} -returnCodes error -match glob -result {*no noise at 10 Hz*}

test resistors-noise-garbled {a garbled table fails} -body {
    resistors::noise_at [file join $cases clocks_garbled.txt] {10 1e5}
} -returnCodes error -match glob -result {*not numeric*}

test resistors-noise-empty {an empty table fails} -body {
    resistors::noise_at [file join $cases empty.txt] {10 1e5}
} -returnCodes error -match glob -result {*holds no data*}

# Figure names with the type

test resistors-name-known {the type goes before the temperature, or else before the unit} -body {
    lmap name {error_degc signed_error_degc ratio_tm40 fref_t125_mhz error_t0_degc ptat_current_ua m5_vds_v} {
        resistors::figure_name rsil $name
    }
} -result {error_rsil_degc signed_error_rsil_degc ratio_rsil_tm40 fref_rsil_t125_mhz error_rsil_t0_degc ptat_current_rsil_ua m5_vds_rsil_v}

test resistors-name-bare {a name without a unit fails} -body {
    resistors::figure_name rsil error
} -returnCodes error -match glob -result {*has no unit*}

# Echoed values

test resistors-echoed-known {values that a deck echoed} -body {
    resistors::echoed unit "design = 1.3868e-02\nrsil1 = 5.4566e-04\n" {design rsil1}
} -result {design 1.3868e-02 rsil1 5.4566e-04}

test resistors-echoed-garbled {a value that is not a number fails} -body {
    resistors::echoed unit "design = nan\n" {design}
} -returnCodes error -match glob -result {*printed no number for design*}

cleanupTests
