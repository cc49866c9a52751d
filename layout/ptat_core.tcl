# Layout of ptat_core, drawn with the kit's device generators, writes build/layout/ptat_core.gds
#
# Devices sit in rows. Source and drain straps leave a row on Metal2 on the side away from
# its gates, gate straps on the gate side, and each ends on a Metal3 track of its net in the
# channel between two rows. Metal4 spines at the left join the tracks of each net.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

drc off
units microns
snap internal
load ptat_core -silent
tech unlock *

# Grid and shapes
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Via n joins Metal n and Metal n+1
proc via {n x y} {
    square metal$n $x $y 0.36
    square metal[expr {$n + 1}] $x $y 0.36
    square via$n $x $y 0.26
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - 0.1}] [expr {$x + $h}] [expr {max($y1, $y2) + 0.1}]
}

proc hwire {layer y x1 x2 {width 0.2}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - 0.1}] [expr {$y - $h}] [expr {max($x1, $x2) + 0.1}] [expr {$y + $h}]
}

# Devices
# Each kind is generated once. Its terminal labels give the strap points.
proc kind {name ports generator args} {
    global labels
    set def [magic::gencell_makecell sg13g2::$generator {*}$args]
    load $def -silent
    set labels($name) {}
    foreach port $ports {
        findlabel $port
        lassign [box values] x y
        lappend labels($name) $port $x $y
    }
    set labels($name,def) $def
    load ptat_core -silent
}

# The generator puts the gate contact of a narrow device too close to its source and drain
# contacts (M1.b, M2.b, V1.b). We move every gate contact 0.14 um further out.
proc mos {name generator w l} {
    kind $name {D S G} $generator w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 gate_to_polycont 0.36
}

proc place {instance name x y {orient 0}} {
    global labels term
    set x [g $x]
    set y [g $y]
    box values 0 0 0 0
    getcell $labels($name,def) $orient child 0 0 parent $x $y
    identify $instance
    foreach {port lx ly} $labels($name) {
        switch $orient {
            0   { set term($instance,$port) [list [expr {$x + $lx}] [expr {$y + $ly}]] }
            v   { set term($instance,$port) [list [expr {$x + $lx}] [expr {$y - $ly}]] }
            180 { set term($instance,$port) [list [expr {$x - $lx}] [expr {$y - $ly}]] }
        }
    }
}

proc at {instance port} { return $::term($instance,$port) }

# Tracks and spines
proc channel {name y0 keys} {
    global track
    set i 0
    foreach key $keys {
        set track($name,$key) [expr {$y0 + 0.7 * $i}]
        incr i
    }
}

proc top_of {name} {
    global track
    set top -1e9
    foreach key [array names track $name,*] { set top [expr {max($top, $track($key))}] }
    return $top
}

proc tap {name key x} {
    global track taps
    via 2 $x $track($name,$key)
    lappend taps($name,$key) $x
}

# Narrow devices have source and drain pads under the Metal1 minimum area, so each strapped
# pad grows away from the gate contact.
proc pad {instance port} {
    if {$port ni {D S}} { return }
    lassign [at $instance $port] x y
    set end [expr {$y > [lindex [at $instance G] 1] ? $y + 0.45 : $y - 0.45}]
    rect metal1 [expr {$x - 0.15}] [expr {min($y, $end)}] [expr {$x + 0.15}] [expr {max($y, $end)}]
}

# Strap a terminal to the track of its net
proc to {instance port name key} {
    global track
    lassign [at $instance $port] x y
    pad $instance $port
    vwire metal2 $x $y $track($name,$key)
    tap $name $key $x
}

# Strap two terminals that lie one above the other
proc link {a pa b pb} {
    lassign [at $a $pa] x y1
    lassign [at $b $pb] x2 y2
    if {abs($x - $x2) > 0.001} { error "link $a $pa to $b $pb is not vertical" }
    pad $a $pa
    pad $b $pb
    vwire metal2 $x $y1 $y2
}

proc hlink {a pa b pb {width 0.3}} {
    lassign [at $a $pa] x1 y
    lassign [at $b $pb] x2
    pad $a $pa
    pad $b $pb
    hwire metal2 $y $x1 $x2 $width
}

set nets {vss vdd en enb st si a bnc rb qs q s5 n4 y4 bp bpc iout}
set i 0
foreach net $nets {
    set spine($net) [expr {1.0 + 0.8 * $i}]
    incr i
}

proc finish_tracks {} {
    global track taps spine
    foreach key [array names taps] {
        set net [lindex [split [lindex [split $key ,] 1] .] 0]
        set xs $taps($key)
        if {[info exists spine($net)]} {
            lappend xs $spine($net)
            via 3 $spine($net) $track($key)
            lappend ::reach($net) $track($key)
        }
        hwire metal3 $track($key) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.3
    }
}

# Tie strips
proc tie {kind x1 x2 y} {
    if {$kind eq "p"} { set types {psc psd} } else { set types {nsc nsd} }
    rect [lindex $types 0] $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    rect [lindex $types 1] [expr {$x1 - 0.07}] [expr {$y - 0.17}] [expr {$x2 + 0.07}] [expr {$y + 0.17}]
    rect metal1 [expr {$x1 - 0.05}] [expr {$y - 0.15}] [expr {$x2 + 0.05}] [expr {$y + 0.15}]
}

proc vtie {kind x y1 y2} {
    if {$kind eq "p"} { set types {psc psd} } else { set types {nsc nsd} }
    rect [lindex $types 0] [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    rect [lindex $types 1] [expr {$x - 0.17}] [expr {$y1 - 0.07}] [expr {$x + 0.17}] [expr {$y2 + 0.07}]
    rect metal1 [expr {$x - 0.15}] [expr {$y1 - 0.05}] [expr {$x + 0.15}] [expr {$y2 + 0.05}]
}

proc ring {kind x1 y1 x2 y2} {
    tie $kind $x1 $x2 $y1
    tie $kind $x1 $x2 $y2
    vtie $kind $x1 $y1 $y2
    vtie $kind $x2 $y1 $y2
}

# Ring corner to a supply spine, Metal1 up to Metal3 and across
proc ring_feed {net x y} {
    global spine
    via 1 $x $y
    via 2 $x $y
    square metal2 $x $y 0.5
    hwire metal3 $y $spine($net) $x 0.3
    via 3 $spine($net) $y
    lappend ::reach($net) $y
}

# Kinds
mos unit sg13_lv_nmos 20 1
mos mirror_n sg13_lv_nmos 4 6
mos diode_n sg13_lv_nmos 2 1
mos quarter_n sg13_lv_nmos 0.5 1
mos clear_n sg13_lv_nmos 0.3 1
mos inject_n sg13_lv_nmos 0.15 8
mos inject2_n sg13_lv_nmos 0.3 2
mos switch_n sg13_lv_nmos 0.3 0.13
mos hold_n sg13_lv_nmos 0.15 4
mos narrow_n sg13_lv_nmos 0.15 0.13
mos return_n sg13_lv_nmos 4 0.13
mos mirror_p sg13_lv_pmos 2 16
mos cascode_p sg13_lv_pmos 2 2
mos long_p sg13_lv_pmos 0.35 64
mos sense_p sg13_lv_pmos 0.15 8
mos weak_p sg13_lv_pmos 0.15 100
mos narrow_p sg13_lv_pmos 0.15 0.13
mos switch_p sg13_lv_pmos 0.3 0.13
kind resistor {R1 R2} rppd w 0.5 l 68 m 1 nx 1 bar 0 guard 0
kind cap_c {C1 C2} cap_cmim w 12 l 12
kind cap_k {C1 C2} cap_cmim w 8 l 8

# NMOS region
# Pair row A holds M4 in the middle of the sixteen M5 units, cascode row B above it is
# turned by 180 degrees, so each drain of A meets the source of its cascode straight up.
set x0 16.0
set pitch 2.4
set ya 4.3
set yb [expr {$ya + 10.275 + 5.0 + 10.275}]
set slots {}
for {set i 0} {$i < 19} {incr i} {
    if {$i == 0 || $i == 18} {
        lappend slots dummy
    } elseif {$i == 9} {
        lappend slots m4
    } else {
        lappend slots m5
    }
}

channel pair [expr {$ya - 10.275 - 4.6}] {vss n4 s5}
channel ab [expr {$ya + 10.275 + 0.75}] {s5 q vss d5 bp y4}
set m5_count 0
set i 0
foreach slot $slots {
    set x [expr {$x0 + $pitch * ($i + 0.5)}]
    switch $slot {
        dummy { set lower DA$i; set upper DB$i }
        m4 { set lower M4; set upper MN4C }
        m5 {
            set suffix [expr {$m5_count == 0 ? "" : "_$m5_count"}]
            set lower M5$suffix
            set upper MN5C$suffix
            incr m5_count
        }
    }
    place $lower unit $x $ya
    place $upper unit $x $yb 180
    link $lower D $upper S
    switch $slot {
        dummy {
            to $lower G pair vss
            to $lower S ab vss
            to $upper D ab vss
            tap ab vss [lindex [at $lower D] 0]
        }
        m4 {
            to $lower G pair n4
            to $lower S ab q
            to $upper D ab y4
        }
        m5 {
            to $lower G pair n4
            to $lower S ab s5
            to $upper D ab bp
            tap ab d5 [lindex [at $lower D] 0]
        }
    }
    incr i
}
set xab [expr {$x0 + $pitch * 19}]
tie p [expr {$x0 + 0.3}] [expr {$xab - 0.3}] [expr {$ya + 10.275 + 2.5}]

# Row C, the small NMOS devices
set ybc [expr {$yb + 10.275 + 0.75}]
channel bc $ybc {bnc.b vss.b . a bnc st en enb}
tie p [expr {$x0 + 0.3}] [expr {$xab - 0.3}] [expr {$ybc + 1.75}]
set yc [expr {[top_of bc] + 0.7 + 2.275}]
set row_c {
    MDA mirror_n {a a vss}
    MD mirror_n {n4 a vss}
    MD_1 mirror_n {n4 a vss}
    MDA_1 mirror_n {a a vss}
    MOFFN4 switch_n {n4 enb vss}
    MBN diode_n {bnc bnc rb}
    MBS quarter_n {bpc bnc rb}
    MOFFBNC switch_n {bnc enb vss}
    MSS clear_n {st bnc vss}
    MS4 hold_n {st enb vss}
    MSI inject_n {bp st si}
    MSI2 inject2_n {bpc st si}
    MSIC switch_n {si en vss}
    MIENN narrow_n {enb en vss}
    MQS return_n {qs en vss}
}
set x [expr {$x0 + 0.5}]
set ctop [expr {$yc + 2.275 + 0.7}]
channel ctop $ctop {a vss n4 bnc rb bpc st bp si enb qs q}
foreach {name kind wiring} $row_c {
    set half [expr {abs([lindex $labels($kind) 1]) + 0.15}]
    set x [expr {$x + $half}]
    # Gate contacts of row C on one line
    set gate_y [lindex $labels($kind) 8]
    place $name $kind $x [expr {$yc - 2.125 - $gate_y}]
    lassign $wiring d gate s
    to $name D ctop $d
    to $name G bc $gate
    to $name S ctop $s
    set x [expr {$x + $half + 1.0}]
}
set row_c_end $x
foreach instance [array names term DB*,G] {
    to [lindex [split $instance ,] 0] G bc vss.b
}
foreach instance [array names term MN*,G] {
    to [lindex [split $instance ,] 0] G bc bnc.b
}

# Resistor array, R_B, R_P and R_Q with two dummies at each end
# The array starts past the pair rows or row C, whichever is longer
set xr [expr {max($xab, $row_c_end) + 2.5}]
set rpitch 1.9
set yr [expr {[top_of ctop] - 0.3 - 34.28}]
set columns {D D RB1 RB2 RB3 RB4 RB5 RB6 RB7 RB8 RB9 RB10 RB11 RB12 RB13 RB14 RB15 RB16
    RP5 RP4 RP3 RP2 RP1 RQ1 RQ2 D D}
set i 0
foreach column $columns {
    set name [expr {$column eq "D" ? "RD$i" : $column}]
    place $name resistor [expr {$xr + $rpitch * $i}] $yr
    if {$column eq "D"} {
        to $name R1 ctop vss
        to $name R2 pair vss
    }
    incr i
}
# Series joins, top is R1 and bottom is R2
for {set i 1} {$i < 16} {incr i} {
    set port [expr {$i % 2 ? "R2" : "R1"}]
    hlink RB$i $port RB[expr {$i + 1}] $port
}
hlink RB16 R1 RP5 R1
hlink RP5 R2 RP4 R2
hlink RP4 R1 RP3 R1
hlink RP3 R2 RP2 R2
hlink RP2 R1 RP1 R1
hlink RQ1 R2 RQ2 R2
to RB1 R1 ctop rb
to RB16 R1 ctop q
to RQ1 R1 ctop q
to RQ2 R1 ctop qs
to RP1 R2 pair s5
set xn [expr {$xr + $rpitch * [llength $columns] + 0.5}]

# Substrate ring
set ring_left [expr {$x0 - 0.8}]
set ring_bottom [expr {min($track(pair,vss) - 1.0, $yr - 34.28 - 1.2)}]
set ring_top [expr {[top_of ctop] + 1.0}]
ring p $ring_left $ring_bottom $xn $ring_top

# PMOS region
set nwell_bottom [expr {$ring_top + 1.6}]
set pring_bottom [expr {$nwell_bottom + 0.6}]

# PTAT mirror, three rows of five slots, each a unit with its cascode above it
set mirror_rows {
    {dummy MO1 MP5A MO2 dummy}
    {dummy MP4A MBU MP4B dummy}
    {dummy MO3 MP5B MO4 dummy}
}
array set mirror_out {MO1 iout MO2 iout MO3 iout MO4 iout MP5A bp MP5B bp MP4A y4 MP4B y4 MBU bnc}
set xu0 [expr {$x0 + 2.8 + 8.65}]
set y [expr {$pring_bottom + 0.8}]
channel g0 $y {bp vdd}
set gate_channel g0
set row 0
foreach slots $mirror_rows {
    set yu [expr {[top_of $gate_channel] + 0.7 + 1.275}]
    set sd sd$row
    channel $sd [expr {$yu + 1.405 + 0.7}] {vdd iout bp y4 bnc}
    set ycas [expr {[top_of $sd] + 0.7 + 1.405}]
    set next g[expr {$row + 1}]
    channel $next [expr {$ycas + 1.275 + 0.7}] {bpc bp vdd . .}
    tie n [expr {$x0 + 0.3}] [expr {$xn - 0.3}] [expr {[top_of $next] + 0.1}]
    set j 0
    foreach slot $slots {
        set xu [expr {$xu0 + 18.1 * $j}]
        if {$slot eq "dummy"} {
            set unit DU$row$j
            set cascode DC$row$j
        } else {
            set unit $slot
            set cascode ${slot}C
        }
        place $unit mirror_p $xu $yu
        place $cascode cascode_p [expr {$xu - 9.38}] $ycas v
        link $unit D $cascode S
        to $unit S $sd vdd
        if {$slot eq "dummy"} {
            to $unit G $gate_channel vdd
            to $cascode G $next vdd
            to $cascode D $sd vdd
            tap $sd vdd [lindex [at $unit D] 0]
        } else {
            to $unit G $gate_channel bp
            to $cascode G $next bpc
            to $cascode D $sd $mirror_out($slot)
        }
        incr j
    }
    set gate_channel $next
    incr row
}

# Long PMOS, MU, MUA and MBP in pairs of rows that share their source and drain channel
set pairs {
    {MU MU_1 n4 n4} {MU_2 MU_3 n4 n4} {MU_4 MU_5 n4 n4} {MU_6 MU_7 n4 n4}
    {MUA MUA_1 a a} {MUA_2 MUA_3 a a} {MUA_4 MUA_5 a a} {MUA_6 MBP a bpc}
}
set xl [expr {$x0 + 1.0 + 32.65}]
set low_gate $gate_channel
channel $low_gate [expr {$track($low_gate,vdd) + 0.7}] {. . . y4 en}
set k 0
foreach pair $pairs {
    lassign $pair lower upper lower_net upper_net
    set ylow [expr {[top_of $gate_channel] + 0.7 + 0.45}]
    set sd lsd$k
    if {$k == 0} {
        channel $sd [expr {$ylow + 0.58 + 0.7}] {vdd n4 a enb bp bpc y4}
    } else {
        channel $sd [expr {$ylow + 0.58 + 0.7}] [lsort -unique [list vdd $lower_net $upper_net]]
    }
    set yup [expr {[top_of $sd] + 0.7 + 0.58}]
    set shift [expr {$lower_net eq $upper_net ? 0.0 : 2.0}]
    place $lower long_p $xl $ylow
    place $upper long_p [expr {$xl + $shift}] $yup v
    if {$shift == 0.0} {
        link $lower D $upper D
        link $lower S $upper S
        tap $sd $lower_net [lindex [at $lower D] 0]
        tap $sd vdd [lindex [at $lower S] 0]
    } else {
        to $lower D $sd $lower_net
        to $lower S $sd vdd
        to $upper D $sd $upper_net
        to $upper S $sd vdd
    }
    to $lower G $gate_channel bpc
    set next lg$k
    channel $next [expr {$yup + 0.45 + 0.7}] {bpc vss enb}
    to $upper G $next bpc
    tie n [expr {$x0 + 0.3}] [expr {$xn - 0.3}] [expr {$track($next,bpc) + 0.55}]
    set gate_channel $next
    incr k
}

# Small PMOS devices beside the first long row
set small {
    MA sense_p {a y4 vdd}
    MIENP switch_p {enb en vdd}
    MOFFBP switch_p {bp en vdd}
    MOFFBPC switch_p {bpc en vdd}
    MOFFY4 switch_p {y4 en vdd}
}
set x [expr {$xl + 32.65 + 1.5}]
set ylow [expr {$track(lsd0,vdd) - 0.7 - 0.58}]
foreach {name kind wiring} $small {
    set half [expr {abs([lindex $labels($kind) 1]) + 0.5}]
    set x [expr {$x + $half}]
    place $name $kind $x $ylow
    lassign $wiring d gate s
    to $name D lsd0 $d
    to $name G $low_gate $gate
    to $name S lsd0 $s
    set x [expr {$x + $half + 1.0}]
}

# Start-up pull-up, six long devices in series, every other one turned by 180 degrees
set xw [expr {$x0 + 0.5 + 50.68}]
set weak {MSW_5 MSW_4 MSW_3 MSW_2 MSW_1 MSW}
set y [expr {[top_of $gate_channel] + 0.7 + 0.36}]
set i 0
foreach name $weak {
    set orient [expr {$i % 2 ? 180 : 0}]
    place $name weak_p $xw $y $orient
    set previous $name
    if {$i % 2} {
        set y [expr {$y + 0.56 + 2.2 + 0.36}]
    } else {
        set y [expr {$y + 0.56 + 1.0 + 0.36}]
    }
    incr i
}
to MSW_5 G $gate_channel vss
place MSWE narrow_p [expr {$xw + 50.68 + 1.5}] [expr {[lindex [at MSW_5 S] 1] - [lindex $labels(narrow_p) 2]}]
hlink MSW_5 S MSWE D 0.2
to MSWE G $gate_channel enb
link MSW_5 D MSW_4 S
link MSW_4 D MSW_3 S
link MSW_3 D MSW_2 S
link MSW_2 D MSW_1 S
link MSW_1 D MSW S
set ylink [expr {([lindex [at MSW_5 S] 1] + [lindex [at MSW_4 S] 1]) / 2.0}]
channel w12 $ylink {vdd}
to MSWE S w12 vdd
set ygate [expr {([lindex [at MSW_4 G] 1] + [lindex [at MSW_3 G] 1]) / 2.0}]
channel w23 $ygate {vss}
link MSW_4 G MSW_3 G
tap w23 vss $xw
set ygate [expr {([lindex [at MSW_2 G] 1] + [lindex [at MSW_1 G] 1]) / 2.0}]
channel w45 $ygate {vss}
link MSW_2 G MSW_1 G
tap w45 vss $xw
channel wtop [expr {[lindex [at MSW G] 1] + 0.8}] {vss st}
to MSW G wtop vss
to MSW D wtop st

# N-well ring and well
set xp [expr {max($xn + 2.0, [lindex [at MSWE S] 0] + 1.2)}]
set pring_top [expr {[top_of wtop] + 1.0}]
ring n $ring_left $pring_bottom $xp $pring_top
rect nwell [expr {$ring_left - 0.6}] $nwell_bottom [expr {$xp + 0.6}] [expr {$pring_top + 0.6}]
ring_feed vss $ring_left $ring_bottom
ring_feed vss $ring_left $ring_top
ring_feed vdd $ring_left $pring_bottom
ring_feed vdd $ring_left $pring_top

# Capacitors over the spines, each plate tabbed down to its own spine
proc capacitor {instance kind x y size top bottom} {
    global spine
    place $instance $kind $x $y
    set half [expr {$size / 2.0 + 0.6}]
    set edge [expr {$y - $half}]
    rect metal5 [expr {$spine($bottom) - 0.3}] [expr {$edge - 1.6}] [expr {$spine($bottom) + 0.3}] [expr {$edge + 0.3}]
    via 4 $spine($bottom) [expr {$edge - 1.2}]
    lappend ::reach($bottom) [expr {$edge - 1.2}]
    set edge [expr {$y + $half}]
    set xt $spine($top)
    rect metal6 [expr {min($x, $xt) - 0.82}] [expr {$y + 1.0}] [expr {max($x, $xt) + 0.82}] [expr {$edge + 2.6}]
    square via5 $xt [expr {$edge + 1.8}] 0.62
    rect metal5 [expr {$xt - 0.41}] [expr {$edge + 1.39}] [expr {$xt + 0.41}] [expr {$edge + 3.1}]
    via 4 $xt [expr {$edge + 2.8}]
    lappend ::reach($top) [expr {$edge + 2.8}]
}
capacitor CC cap_c 7.4 [expr {$ya - 3.0}] 12 n4 y4
capacitor CK cap_k 7.4 [expr {$ya + 14.0}] 8 en st

finish_tracks

# Spines and labels
# Each spine ends at its last via, which keeps the coupling between neighbours low.
foreach net $nets {
    set low($net) [tcl::mathfunc::min {*}$reach($net)]
    set high($net) [tcl::mathfunc::max {*}$reach($net) [expr {$low($net) + 1.0}]]
    vwire metal4 $spine($net) $low($net) $high($net) 0.3
}
set index 1
foreach net {vdd vss en bp bpc iout s5 q n4 y4} {
    box values [g $spine($net)] [g $high($net)] [g $spine($net)] [g $high($net)]
    label $net n metal4
    if {$index <= 6} {
        port make $index
    }
    incr index
}

select top cell
puts "ptat_core bbox [box values]"
gds write [file join $out ptat_core.gds]
quit -noprompt
