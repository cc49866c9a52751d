# Device table of ring5, writes cells/ring5.sch and cells/ring5.sym
#
# Five current-starved stages with their switches at the rails. Each stage node
# drives the next stage's switches through a two-inverter sharpener, and the last
# node drives a Schmitt trigger and two inverters to out.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts schematic.tcl]

set ports {
    {inout vdd} {inout vss} {in en} {in bp} {in bn} {out out}
}

schematic::begin "Five-stage current-starved ring with sharpened switch drive" ring5.tcl
schematic::ports $ports

# Stages and sharpeners
# Only the first stage carries the notes, the others are copies.
for {set k 1} {$k <= 5} {incr k} {
    set drive s[expr {$k == 1 ? 5 : $k - 1}]
    set first [expr {$k == 1}]
    set notes [lrepeat 8 ""]
    if {$first} {
        set notes {
            "switch at the rail, fully on, matched by ring_bias's replica"
            "copy of the bias PMOS diode"
            "self cascode as in ring_bias"
            "copy of the bias NMOS diode"
            "switch at the rail, matched by ring_bias's replica"
            "holds the node at its rail when off, long for low leakage hot"
            "sees the slow ramp, long for a small crowbar current"
            "fast edge into the next stage's switches"
        }
    }
    if {$k % 2} {
        set hold [list MF$k pmos x$k en vdd vdd 0.15u 1u 1 [lindex $notes 5]]
    } else {
        set hold [list MF$k nmos x$k enb vss vss 0.15u 1u 1 [lindex $notes 5]]
    }
    schematic::mos "stage $k" [list \
        [list MPW$k pmos q$k $drive vdd vdd 1u 0.13u 1 [lindex $notes 0]] \
        [list MPS$k pmos x$k bp q$k vdd 2u 0.5u 1 [lindex $notes 1]] \
        [list MNK$k nmos x$k bn m$k vss 8u 0.25u 1 [lindex $notes 2]] \
        [list MNS$k nmos m$k bn r$k vss 2u 1u 1 [lindex $notes 3]] \
        [list MNW$k nmos r$k $drive vss vss 0.5u 0.13u 1 [lindex $notes 4]] \
        $hold \
    ]
    schematic::mos "sharpener $k" [list \
        [list MAP$k pmos y$k x$k vdd vdd 0.2u 1u 1 [lindex $notes 6]] \
        [list MAN$k nmos y$k x$k vss vss 0.15u 1.3u 1 ""] \
        [list MBP$k pmos s$k y$k vdd vdd 0.3u 0.13u 1 [lindex $notes 7]] \
        [list MBN$k nmos s$k y$k vss vss 0.15u 0.13u 1 ""] \
    ]
}

# Output
schematic::mos "Schmitt output buffer" {
    {MSP1 pmos sp x5 vdd vdd 0.3u 1u 1 "long, the input is the slow stage node"}
    {MSP2 pmos so x5 sp vdd 0.3u 1u 1 ""}
    {MSN2 nmos so x5 sn vss 0.15u 1u 1 ""}
    {MSN1 nmos sn x5 vss vss 0.15u 1u 1 ""}
    {MSPF pmos vss so sp vdd 0.15u 0.5u 1 "hysteresis feedback"}
    {MSNF nmos vdd so sn vss 0.15u 0.5u 1 "hysteresis feedback"}
    {MOP1 pmos ob so vdd vdd 0.3u 0.13u 1 ""}
    {MON1 nmos ob so vss vss 0.15u 0.13u 1 ""}
    {MOP2 pmos out ob vdd vdd 0.6u 0.13u 1 "drives one buf_1 input and 10 fF of wire"}
    {MON2 nmos out ob vss vss 0.3u 0.13u 1 ""}
    {MENP pmos enb en vdd vdd 0.3u 0.13u 1 "minimum inverter"}
    {MENN nmos enb en vss vss 0.15u 0.13u 1 ""}
}

# Stage loads
set loads {}
for {set k 1} {$k <= 5} {incr k} {
    lappend loads [list CL$k cap_cmim x$k vss {4.8e-6 4.8e-6}]
}
schematic::passives 0 "stage loads" "About 35 fF each. With the devices on the node a stage sees about 48 fF." $loads

# Wire loads
# The Schmitt trigger's inner nodes sp and sn get their wire load too. Without it
# the feedback snaps in femtoseconds and ngspice stops with a timestep too small.
set wires {}
set index 0
foreach {net value} {x1 2f x2 2f x3 2f x4 2f x5 2f s1 1f s2 1f s3 1f s4 1f s5 1f
                     so 1f sp 0.5f sn 0.5f ob 1f out 2f enb 3f} {
    lappend wires [list CW[incr index] cap_cpara $net vss $value]
}
schematic::passives 1 "wire loads" "" $wires

schematic::save [file join $here ring5.sch]
schematic::symbol [file join $here ring5.sym] $ports
