# Device table of ring5, writes cells/ring5.sch and cells/ring5.sym
#
# Five self-cascoded current-starved inverters, each stage node driving the next
# stage's switches directly, with two inverters from the last node to out.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts schematic.tcl]

set ports {
    {inout vdd} {inout vss} {in en} {in bp} {in bn} {out out}
}

schematic::begin "Five-stage self-cascoded current-starved ring" ring5.tcl
schematic::ports $ports

# Stages
# Only the first stage carries the notes, the others are copies. The hold devices
# leave stage 1 as the only stage whose input disagrees with its output, so the
# ring starts at once when en rises.
for {set k 1} {$k <= 5} {incr k} {
    set drive x[expr {$k == 1 ? 5 : $k - 1}]
    set notes [lrepeat 7 ""]
    if {$k == 1} {
        set notes {
            "PMOS source, copy of ring_bias's MPD, long for matching"
            "self cascode, W/L 8 times MPS, holds MPS at a small Vsd"
            "switch next to the node"
            "switch next to the node"
            "self cascode, W/L 16 times MNS"
            "NMOS source, copy of ring_bias's MND"
            "holds the node while en is low, long for low leakage hot"
        }
    }
    if {$k % 2} {
        set hold [list MH$k nmos x$k enb vss vss 0.15u 4u 1 [lindex $notes 6]]
    } else {
        set hold [list MH$k pmos x$k en vdd vdd 0.15u 4u 1 [lindex $notes 6]]
    }
    schematic::mos "stage $k" [list \
        [list MPS$k pmos p$k bp vdd vdd 2u 1u 1 [lindex $notes 0]] \
        [list MPK$k pmos q$k bp p$k vdd 8u 0.5u 1 [lindex $notes 1]] \
        [list MPW$k pmos x$k $drive q$k vdd 1u 0.13u 1 [lindex $notes 2]] \
        [list MNW$k nmos x$k $drive m$k vss 0.5u 0.13u 1 [lindex $notes 3]] \
        [list MNK$k nmos m$k bn n$k vss 8u 0.5u 1 [lindex $notes 4]] \
        [list MNS$k nmos n$k bn vss vss 2u 2u 1 [lindex $notes 5]] \
        $hold \
    ]
}

# Output and enable
schematic::mos "output and enable" {
    {MOP1 pmos ob x5 vdd vdd 0.3u 0.5u 1 "sees the slow ramp of x5, long for a small crowbar current"}
    {MON1 nmos ob x5 vss vss 0.15u 0.5u 1 ""}
    {MOP2 pmos out ob vdd vdd 0.6u 0.13u 1 "drives one inv_1 input and 10 fF of wire"}
    {MON2 nmos out ob vss vss 0.3u 0.13u 1 ""}
    {MENP pmos enb en vdd vdd 0.3u 0.13u 1 "minimum inverter"}
    {MENN nmos enb en vss vss 0.15u 0.13u 1 ""}
}

# Stage loads
set loads {}
for {set k 1} {$k <= 5} {incr k} {
    lappend loads [list CL$k cap_cmim x$k vss {5.1e-6 5.1e-6}]
}
schematic::passives 0 "stage loads" "About 40 fF each. With the devices on the node a stage sees about 53 fF, which centres the reference ring between its limits, from 0.84 MHz at ff 1.32 V 125 C with wcs passives to 2.38 MHz at ss 1.08 V -40 C with bcs passives." $loads

# Wire loads
# The nodes inside each stage carry their 1 fF too, so that no node of the
# ring has a femtosecond time constant.
set wires {}
set index 0
foreach {net value} {x1 2f x2 2f x3 2f x4 2f x5 2f ob 1f out 2f enb 3f} {
    lappend wires [list CW[incr index] cap_cpara $net vss $value]
}
for {set k 1} {$k <= 5} {incr k} {
    foreach net [list p$k q$k m$k n$k] {
        lappend wires [list CW[incr index] cap_cpara $net vss 1f]
    }
}
schematic::passives 1 "wire loads" "" $wires

schematic::save [file join $here ring5.sch]
schematic::symbol [file join $here ring5.sym] $ports
