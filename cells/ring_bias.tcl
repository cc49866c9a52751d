# Device table of ring_bias, writes cells/ring_bias.sch and cells/ring_bias.sym
#
# The diode branches hold replicas of the ring's rail switches, so the switch drop
# cancels, and those replicas are the enable as well.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts schematic.tcl]

set ports {
    {inout vdd} {inout vss} {in en} {in iin} {out bp} {out bn}
}

schematic::begin "Ring bias: NMOS diode for iin and a PMOS copy" ring_bias.tcl
schematic::ports $ports

# NMOS diode and its copy
schematic::mos "diode and copy" {
    {MNDK nmos iin bn md vss 8u 0.25u 1 "self cascode, W/L 16 times MND, so MND and every copy sit at one Vds"}
    {MND nmos md bn rd vss 2u 1u 1 "as the ring's NMOS sources, short for a small channel charge, iin under 0.45 V at ss cold"}
    {MNDW nmos rd en vss vss 0.5u 0.13u 1 "replica of the ring's NMOS switch, also the enable"}
    {MNCK nmos bp bn mc vss 8u 0.25u 1 "self cascode of the copy"}
    {MNC nmos mc bn rc vss 2u 1u 1 "cascoded copy of MND for the PMOS diode"}
    {MNCW nmos rc en vss vss 0.5u 0.13u 1 "replica switch"}
}

# PMOS diode
schematic::mos "PMOS diode" {
    {MPDW pmos qd enb vdd vdd 1u 0.13u 1 "replica of the ring's PMOS switch, also the enable"}
    {MPD pmos bp bp qd vdd 2u 0.5u 1 "as the ring's PMOS sources, short for a small channel charge"}
}

# Enable
schematic::mos "enable" {
    {MTIE nmos iin en bn vss 0.3u 0.13u 1 "diode tie, carries only gate current"}
    {MOFFI nmos iin enb vss vss 0.15u 0.5u 1 "holds iin low when off"}
    {MOFFN nmos bn enb vss vss 0.15u 0.5u 1 "bn to vss when off"}
    {MOFFP pmos bp en vdd vdd 0.15u 0.5u 1 "bp to vdd when off"}
    {MENP pmos enb en vdd vdd 0.3u 0.13u 1 "minimum inverter"}
    {MENN nmos enb en vss vss 0.15u 0.13u 1 "minimum inverter"}
}

# Decoupling and wire loads
schematic::passives 0 "decoupling" "0.86 pF each. bn holds against the stages' switching kicks, bp goes to vdd so it follows the supply." {
    {CBN cap_cmim bn vss {24e-6 24e-6}}
    {CBP cap_cmim bp vdd {24e-6 24e-6}}
}
schematic::passives 1 "wire loads" "" {
    {CW1 cap_cpara iin vss 2f}
    {CW2 cap_cpara bn vss 3f}
    {CW3 cap_cpara bp vss 3f}
    {CW4 cap_cpara enb vss 1f}
    {CW5 cap_cpara md vss 1f}
    {CW6 cap_cpara mc vss 1f}
    {CW7 cap_cpara qd vss 1f}
}

schematic::save [file join $here ring_bias.sch]
schematic::symbol [file join $here ring_bias.sym] $ports
