# Device table of ptat_core, writes cells/ptat_core.sch and cells/ptat_core.sym
#
# M4 and sixteen unit copies M5 form a bulk-referenced pair, so V(R_P) is UT ln 16. Both
# are cascoded from bnc, with the R_P side cascode sixteen times the M4 side one, so the
# cascode sources differ by UT ln 16 as well and M4 and M5 see the same Vds.

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts schematic.tcl]

set ports {
    {inout vdd} {inout vss} {in en} {out bp} {out bpc} {out iout}
}

# Pair and cascode units
set unit_w 20u
set unit_l 1u
set unit_note "W/L 20 at 0.45 uA, inversion coefficient under 0.1"

# The product cell, and a bench copy with the gates of MA and MU on ports of their own
# so that the loop bench can open both loops without a probe inside the product
proc draw {title cell ports ma_gate mu_gate wires} {
    global here unit_w unit_l unit_note
    schematic::begin $title ptat_core.tcl
    schematic::ports $ports

    # R_P branch mirror, wide-swing PMOS diode on bp
    schematic::mos "R_P branch mirror" {
        {MP5A pmos p5a bp vdd vdd 2u 16u 1 "PTAT mirror unit"}
        {MP5AC pmos bp bpc p5a vdd 2u 2u 1 "unit cascode, bp on its drain"}
        {MP5B pmos p5b bp vdd vdd 2u 16u 1 "PTAT mirror unit"}
        {MP5BC pmos bp bpc p5b vdd 2u 2u 1 "unit cascode, bp on its drain"}
        {MP4A pmos p4a bp vdd vdd 2u 16u 1 "PTAT mirror unit"}
        {MP4AC pmos y4 bpc p4a vdd 2u 2u 1 "unit cascode"}
        {MP4B pmos p4b bp vdd vdd 2u 16u 1 "PTAT mirror unit"}
        {MP4BC pmos y4 bpc p4b vdd 2u 2u 1 "unit cascode"}
    }

    # M5 and its cascode, sixteen units each
    # Each is one kit device with m=16. The kit scales mismatch with m, and the
    # sixteen drawn units of the common centroid merge into it in LVS, while the
    # simulation evaluates one device in place of sixteen.
    schematic::mos "M5 and its cascode, sixteen units each" [list \
        [list M5 nmos d5 n4 s5 vss $unit_w $unit_l 1 "K = 16 units, each identical to M4" 16] \
        [list MN5C nmos bp bnc d5 vss $unit_w $unit_l 1 "16 units, each identical to MN4C" 16] \
    ]

    schematic::mos "M4 branch" [list \
        [list M4 nmos x4 n4 q vss $unit_w $unit_l 1 $unit_note] \
        [list MN4C nmos y4 bnc x4 vss $unit_w $unit_l 1 "one unit, its source sits UT ln 16 below d5"] \
    ]

    # The loop amplifier senses y4 and drives n4, so y4 can sit one cascode above x4
    schematic::mos "M4 loop amplifier" [list \
        [list MA pmos a $ma_gate vdd vdd 0.15u 8u 1 "strong inversion, holds y4 about 0.6 V below vdd"] \
        {MDA nmos a a vss vss 4u 6u 1 "mirror input, two units of W/L 2/3, so that a sits at n4 where both are in triode" 2} \
        {MD nmos n4 a vss vss 4u 6u 1 "pulls n4 down, may sit in triode, two units as MDA" 2} \
    ]

    # MU pulls n4 up with eight copies of MBP and MUA feeds seven of them into MDA, so MA
    # keeps one copy and a change of bpc reaches n4 through one copy of eight. That holds
    # the positive loop from n4 through bp and bpc back to n4 under a gain of 1.
    set pullup [list \
        [list MU pmos n4 $mu_gate vdd vdd 0.35u 64u 1 "eight copies of MBP, pull-up on n4" 8] \
        [list MUA pmos a $mu_gate vdd vdd 0.35u 64u 1 "seven copies of MBP, into MDA" 7] \
    ]
    schematic::mos "n4 pull-up" $pullup

    # Cascode biases
    schematic::mos "Cascode biases" {
        {MBU pmos pb bp vdd vdd 2u 16u 1 "PTAT mirror unit, 0.2 uA for bnc"}
        {MBUC pmos bnc bpc pb vdd 2u 2u 1 "unit cascode"}
        {MBN nmos bnc bnc rb vss 2u 1u 1 "weak diode on R_B, sets x4 and d5"}
        {MBS nmos bpc bnc rb vss 0.5u 1u 1 "quarter of MBN, about 50 nA into MBP"}
        {MBP pmos bpc bpc vdd vdd 0.35u 64u 1 "long diode, puts the units at about 10 UT"}
    }

    # Output, four units into iout
    set outputs {}
    foreach i {1 2 3 4} {
        lappend outputs [list MO$i pmos po$i bp vdd vdd 2u 16u 1 "PTAT mirror unit"]
        lappend outputs [list MO${i}C pmos iout bpc po$i vdd 2u 2u 1 "unit cascode"]
    }
    schematic::mos "Output, four units" $outputs

    # Start-up: st rises while bnc is low and en is high, MSI and MSI2 then pull bp and bpc down
    schematic::mos "Start-up" {
        {MSWE pmos sw6 enb vdd vdd 0.15u 0.13u 1 "enable switch"}
        {MSW_5 pmos sw5 vss sw6 vdd 0.15u 100u 1 "weak pull-up"}
        {MSW_4 pmos sw4 vss sw5 vdd 0.15u 100u 1 "weak pull-up"}
        {MSW_3 pmos sw3 vss sw4 vdd 0.15u 100u 1 "weak pull-up"}
        {MSW_2 pmos sw2 vss sw3 vdd 0.15u 100u 1 "weak pull-up"}
        {MSW_1 pmos sw1 vss sw2 vdd 0.15u 100u 1 "weak pull-up"}
        {MSW pmos st vss sw1 vdd 0.15u 100u 1 "six in series, about 10 nA, gates on vss to keep enb off st"}
        {MSS nmos st bnc vss vss 0.3u 1u 1 "clears st once bnc is up"}
        {MSI nmos bp st si vss 0.15u 8u 1 "injector on bp, long for its leakage at ff 125 C"}
        {MSI2 nmos bpc st si vss 0.3u 2u 1 "injector on bpc"}
        {MSIC nmos si en vss vss 0.3u 0.13u 1 "enable switch under both injectors"}
        {MS4 nmos st enb vss vss 0.15u 4u 1 "clears st while en is low, weak so that it cannot drain CK's kick before enb falls"}
    }

    schematic::mos "Enable" {
        {MIENP pmos enb en vdd vdd 0.3u 0.13u 1 "inverter"}
        {MIENN nmos enb en vss vss 0.15u 0.13u 1 "inverter"}
        {MOFFBP pmos bp en vdd vdd 0.3u 0.13u 1 "bp to vdd while off"}
        {MOFFBPC pmos bpc en vdd vdd 0.3u 0.13u 1 "bpc to vdd while off"}
        {MOFFY4 pmos y4 en vdd vdd 0.3u 0.13u 1 "y4 to vdd, so MA is off"}
        {MOFFN4 nmos n4 enb vss vss 0.3u 0.13u 1 "n4 to vss while off"}
        {MOFFBNC nmos bnc enb vss vss 0.3u 0.13u 1 "bnc to vss while off"}
        {MQS nmos qs en vss vss 4u 0.13u 1 "opens the return of all core branches while off, about 0.3 kOhm on"}
    }

    # Resistors, all rppd units
    set unit {0.5e-6 68e-6}
    set resistors {}
    set nodes {s5 rp1 rp2 rp3 rp4 q}
    for {set i 1} {$i <= 5} {incr i} {
        lappend resistors [list RP$i rppd [lindex $nodes [expr {$i - 1}]] [lindex $nodes $i] $unit]
    }
    schematic::passives 0 "R_P, five units" "R_P returns to q, the common source of M4 and R_P" $resistors

    # Two units only. At ff 1.08 V 125 C bp leaves the R_P branch no room for a higher q,
    # and a third unit starves MA there and drops the PTAT current by 10%.
    schematic::passives 1 "R_Q, two units" "lifts q so that n4 stays above vss at ff 125 C, where M4 needs a gate below its source" \
        [list [list RQ1 rppd q rq1 $unit] [list RQ2 rppd rq1 qs $unit]]

    set resistors {}
    for {set i 1} {$i <= 16} {incr i} {
        set top [expr {$i == 1 ? "rb" : "rb[expr {$i - 1}]"}]
        set bottom [expr {$i == 16 ? "q" : "rb$i"}]
        lappend resistors [list RB$i rppd $top $bottom $unit]
    }
    schematic::passives 2 "R_B, sixteen units" "MBN and MBS currents make about 8 UT across R_B, so Vds of M4 and M5 is about 9.5 UT" $resistors

    schematic::passives 3 "Capacitors" "CC splits the poles of the M4 loop, CK lifts st at the rise of en" {
        {CC cap_cmim n4 y4 {12e-6 12e-6}}
        {CK cap_cmim en st {8e-6 8e-6}}
    }

    if {$wires ne ""} {
        schematic::passives 4 "Wire loads" "From the extracted layout, each net's whole capacitance to the other nets" $wires
    }

    schematic::save [file join $here $cell.sch]
    schematic::symbol [file join $here $cell.sym] $ports
}

# The product cell is drawn (layout/ptat_core.tcl), so it carries no wire loads and the
# benches simulate its extracted netlist. The loop bench's copy cannot be extracted,
# and carries the totals of the extracted netlist of `make extract`, rounded to 1 fF.
set extracted_wires {
    {C1 cap_cpara bp vss {262f}}
    {C2 cap_cpara bpc vss {385f}}
    {C3 cap_cpara y4 vss {76f}}
    {C4 cap_cpara x4 vss {10f}}
    {C5 cap_cpara n4 vss {121f}}
    {C6 cap_cpara d5 vss {161f}}
    {C7 cap_cpara s5 vss {98f}}
    {C8 cap_cpara q vss {35f}}
    {C9 cap_cpara bnc vss {109f}}
    {C10 cap_cpara iout vss {29f}}
    {C11 cap_cpara st vss {72f}}
    {C12 cap_cpara a vss {64f}}
}

draw "Subthreshold PTAT core, bulk-referenced pair M4 and M5" ptat_core $ports y4 bpc {}
draw "Bench copy of ptat_core, gates of MA, MU and MUA on ports, not a product cell" ptat_core_loop \
    [concat $ports {{inout y4} {in ma} {in mu}}] ma mu $extracted_wires
