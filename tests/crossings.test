package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. rtl crossings.tcl]
set cases [file join $here cases]

proc netlist {name} {
    crossings::read_blif [file join $::cases $name.blif]
}

# Synchroniser found

test crossing-first-flop {the net reaches only the first synchroniser flop} -body {
    crossings::flops_in_domain [netlist crossing_good] a clk_b
} -result {{s0 clk_b 1}}

test crossing-second-flop {the first flop reaches only the second} -body {
    crossings::flops_in_domain [netlist crossing_good] s0 clk_b
} -result {{s1 clk_b 1}}

test crossing-own-domain {the net's own domain is not counted as a crossing} -body {
    lmap flop [crossings::flops_in_domain [netlist crossing_good] a clk_a] {lindex $flop 0}
} -result {a}

test crossing-main-pass {the command line passes a good synchroniser} -body {
    crossings::main [list [file join $cases crossing_good.blif] a clk_b s0 direct s0 clk_b s1 direct]
} -result 0 -output "a reaches 1 flop(s) clocked by clk_b: s0\ns0 reaches 1 flop(s) clocked by clk_b: s1\n"

# Faults that must fail

test crossing-extra-path {a path around the synchroniser fails} -body {
    crossings::main [list [file join $cases crossing_unsynchronised.blif] a clk_b s0 direct]
} -result 1 -match glob -output {*reaches 2 flop(s)*FAIL: a must reach exactly one flop*}

test crossing-wrong-flop {a crossing into another flop than the named one fails} -body {
    crossings::main [list [file join $cases crossing_good.blif] a clk_b s1 direct]
} -result 1 -match glob -output {*FAIL: a reaches s0*not s1*}

test crossing-gated {logic in front of a flop that must be driven directly fails} -body {
    crossings::main [list [file join $cases crossing_good.blif] s1 clk_b q direct]
} -result 1 -match glob -output {*FAIL: s1 passes through logic before q*}

# Inputs that must fail

test crossing-missing-net {a net that is not in the netlist fails} -body {
    crossings::flops_in_domain [netlist crossing_good] window clk_b
} -returnCodes error -match glob -result {*no net window*}

test crossing-missing-clock {a clock that is not in the netlist fails} -body {
    crossings::flops_in_domain [netlist crossing_good] a clk_ptat
} -returnCodes error -match glob -result {*no clock net clk_ptat*}

test crossing-garbled {a garbled netlist fails} -body {
    netlist crossing_garbled
} -returnCodes error -match glob -result {*is not BLIF*}

test crossing-hierarchy {an unknown cell, which could hide a crossing, fails} -body {
    netlist crossing_hierarchy
} -returnCodes error -match glob -result {*unknown cell type synchroniser*}

test crossing-empty {an empty netlist fails} -body {
    crossings::read_blif [file join $cases empty.txt]
} -returnCodes error -match glob -result {*holds no cells*}

test crossing-missing-file {a missing netlist fails} -body {
    netlist no_such_netlist
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
