# Device table of ring_bias, writes cells/ring_bias.sch and cells/ring_bias.sym
#
# Each diode is a replica of the ring's current path: switch, self cascode and
# source, so a stage carries iin at the same drain voltages. The replica switches
# are the enable, and no off device sits on iin.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts schematic.tcl]

set ports {
    {inout vdd} {inout vss} {in en} {in iin} {out bp} {out bn}
}

schematic::begin "Ring bias: replica NMOS diode for iin and a replica PMOS diode" ring_bias.tcl
schematic::ports $ports

# NMOS diode and its copy
schematic::mos "NMOS diode and copy" {
    {MNDW nmos iin en nd vss 0.5u 0.13u 1 "replica of the ring's NMOS switch, also the enable"}
    {MNDK nmos nd nd md vss 8u 0.5u 1 "self cascode as in ring5, the gates tie below the switch"}
    {MND nmos md nd vss vss 2u 2u 1 "as the ring's MNS"}
    {MNCW nmos bpd en nc vss 0.5u 0.13u 1 "replica switch"}
    {MNCK nmos nc nd mc vss 8u 0.5u 1 "copy for the PMOS diode"}
    {MNC nmos mc nd vss vss 2u 2u 1 ""}
}

# PMOS diode
schematic::mos "PMOS diode" {
    {MPD pmos pd bpd vdd vdd 2u 1u 1 "as the ring's MPS"}
    {MPDK pmos qd bpd pd vdd 8u 0.5u 1 "self cascode as in ring5"}
    {MPDW pmos bpd enb qd vdd 1u 0.13u 1 "replica of the ring's PMOS switch, also the enable"}
}

# Enable
schematic::mos "enable" {
    {MOFFN1 nmos bn enb offn vss 0.15u 4u 1 "bn to vss when off, two long devices in series for a small leakage hot"}
    {MOFFN2 nmos offn enb vss vss 0.15u 4u 1 ""}
    {MOFFP1 pmos bp en offp vdd 0.15u 4u 1 "bp to vdd when off, stacked as MOFFN"}
    {MOFFP2 pmos offp en vdd vdd 0.15u 4u 1 ""}
    {MENP pmos enb en vdd vdd 0.3u 0.13u 1 "minimum inverter"}
    {MENN nmos enb en vss vss 0.15u 0.13u 1 ""}
}

# Filters, decoupling and wire loads
# The diodes reach the rings through resistors, so the stages' switching kicks
# settle on the decoupling caps and never reach the diode nodes.
schematic::passives 0 "filters and decoupling" "RFN and RFP are 100 kOhm each. CBN holds bn against the stages' kicks, CBP goes to vdd so that bp follows the supply." {
    {RFN rppd nd bn {0.5e-6 200e-6}}
    {RFP rppd bpd bp {0.5e-6 200e-6}}
    {CBN cap_cmim bn vss {24e-6 24e-6}}
    {CBP cap_cmim bp vdd {24e-6 24e-6}}
}
schematic::passives 1 "wire loads" "" {
    {CW1 cap_cpara iin vss 2f}
    {CW2 cap_cpara bn vss 3f}
    {CW3 cap_cpara bp vss 3f}
    {CW4 cap_cpara enb vss 1f}
    {CW5 cap_cpara nd vss 2f}
    {CW6 cap_cpara bpd vss 2f}
    {CW7 cap_cpara md vss 1f}
    {CW8 cap_cpara mc vss 1f}
    {CW9 cap_cpara qd vss 1f}
    {CW10 cap_cpara pd vss 1f}
    {CW11 cap_cpara nc vss 1f}
}

schematic::save [file join $here ring_bias.sch]
schematic::symbol [file join $here ring_bias.sym] $ports
