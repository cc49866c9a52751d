# Device table of ring5, writes cells/ring5.sch and cells/ring5.sym
#
# Five ring stages (cells/ring_stage.sch) in a loop, each stage node driving the
# next stage's switches, with the node loads, the hold devices and the output buffer.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts schematic.tcl]

set ports {
    {inout vdd} {inout vss} {in en} {in bp} {in bn} {out out}
}
set stage_ports {
    {inout vdd} {inout vss} {in bp} {in bn} {in in} {out x}
}

schematic::begin "Five-stage self-cascoded current-starved ring" ring5.tcl
schematic::ports $ports

# Stages
set stages {}
for {set k 1} {$k <= 5} {incr k} {
    set drive x[expr {$k == 1 ? 5 : $k - 1}]
    lappend stages [list X$k [dict create vdd vdd vss vss bp bp bn bn in $drive x x$k]]
}
schematic::instances "stages" ring_stage.sym $stage_ports $stages

# Holds and output
# The holds leave stage 1 as the only stage whose input disagrees with its output,
# so the ring starts at once when en rises.
schematic::mos "holds" {
    {MH1 nmos x1 enb vss vss 0.15u 4u 1 "holds the node while en is low, long for low leakage hot"}
    {MH2 pmos x2 en vdd vdd 0.15u 4u 1 ""}
    {MH3 nmos x3 enb vss vss 0.15u 4u 1 ""}
    {MH4 pmos x4 en vdd vdd 0.15u 4u 1 ""}
    {MH5 nmos x5 enb vss vss 0.15u 4u 1 ""}
}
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
set wires {}
set index 0
foreach {net value} {ob 1f out 2f enb 3f} {
    lappend wires [list CW[incr index] cap_cpara $net vss $value]
}
schematic::passives 1 "wire loads" "" $wires

schematic::save [file join $here ring5.sch]
schematic::symbol [file join $here ring5.sym] $ports
