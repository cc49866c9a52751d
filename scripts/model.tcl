# Model bench: fits the real-number model from block runs at this corner, sweeps
# its 1024-cycle conversions with the controller, and compares its ratio with the
# transistors'

source [file join [file dirname [info script]] sim.tcl]

namespace eval ::model {
    variable generator_temperatures {-40 0 40 80 125}
    # The ring's period bends with temperature at a fixed current, so a third
    # temperature between the ends lets the model follow it (doc/model.md).
    variable ring_temperatures {-40 40 125}
    variable ring_currents {0.3e-6 0.4e-6 0.5e-6 0.7e-6 0.9e-6 1.1e-6 1.3e-6}
    variable compare_temperatures {-40 27 125}
    variable ratio_cycles 6
    variable nominal 27.0
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable run_seconds 30e-6
    variable enable_seconds 1e-6
    variable average_seconds 5e-6
}

# Least squares
# rows is a list of {weight target x1 x2 ...}. The normal equations are small and
# solved by Gaussian elimination with partial pivoting.
proc ::model::least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 2}]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach row $rows {
        set weight [lindex $row 0]
        set target [lindex $row 1]
        set xs [lrange $row 2 end]
        for {set i 0} {$i < $size} {incr i} {
            set xi [lindex $xs $i]
            for {set j 0} {$j < $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $weight * $weight * $xi * [lindex $xs $j]}]
            }
            set normal($i,$size) [expr {$normal($i,$size) + $weight * $weight * $xi * $target}]
        }
    }

    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs($normal($i,$column)) > abs($normal($pivot,$column))} {
                set pivot $i
            }
        }
        if {$normal($pivot,$column) == 0} {
            error "model: the fit is singular"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $normal($column,$j)
            set normal($column,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [expr {$normal($i,$column) / $normal($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($column,$j)}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {$normal($i,$size) / $normal($i,$i)}]
    }
    return $solution
}

proc ::model::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

# Lines "tag value value ..." of a log, with every value a number
proc ::model::records {output tag width} {
    set records {}
    foreach line [split $output \n] {
        if {[lindex $line 0] ne $tag} continue
        set values [lrange $line 1 end]
        if {[llength $values] != $width} {
            error "model: $tag line with [llength $values] values, not $width: $line"
        }
        foreach value $values {
            if {![regexp $measure::number $value]} {
                error "model: $tag line is not numeric: $line"
            }
        }
        lappend records $values
    }
    return $records
}

# The records of one block run, as many as the run was asked for
proc ::model::run_records {output name tag width count} {
    set found [records $output $tag $width]
    if {[llength $found] != $count} {
        error "model: [llength $found] $name runs of $count"
    }
    return $found
}

# Block runs

# One deck of a block's bench in benches/
proc ::model::block_run {name title include vdd control tag width count} {
    set deck [join [list \
        "* $title" \
        [sim::header $::model::nominal $vdd] \
        ".include [sim::environment SIGNOFF_NETLIST]" \
        ".include [file join $sim::root benches $include]" \
        ".control" {*}$control ".endc" ".end"] \n]
    return [run_records [sim::run $name $deck] $name $tag $width $count]
}

# Generators alone, each output into its ring bias, and one resistor unit
# Each temperature is a transient from the enable edge, and the currents are the
# mean of its last microseconds.
proc ::model::generator_run {vdd} {
    variable generator_temperatures
    variable run_seconds
    variable average_seconds
    set from [expr {$run_seconds - $average_seconds}]
    set control [list \
        "save i(vprobe_ptat) i(vprobe_ref) v(unit) i(vunit)" \
        "set wr_singlescale" \
        "foreach t $generator_temperatures" \
        "  option temp = \$t" \
        "  tran 10n $run_seconds" \
        "  let unit_ohms = -v(unit) / i(vunit)" \
        "  meas tran ptat avg i(vprobe_ptat) from=$from to=$run_seconds" \
        "  meas tran reference avg i(vprobe_ref) from=$from to=$run_seconds" \
        "  meas tran unit_mean avg unit_ohms from=$from to=$run_seconds" \
        {  echo "generator $t $&ptat $&reference $&unit_mean"} \
        "  wrdata [file join [sim::environment SIGNOFF_DIR] generators_]{\$t}.txt i(vprobe_ptat) i(vprobe_ref)" \
        "  destroy all" \
        "end" \
        "rusage time"]
    return [block_run generators "Fentherm generators for the model" model_generators.inc \
        $vdd $control generator 4 [llength $generator_temperatures]]
}

# One ring bias and ring, fed with a swept current
# The period is the mean over six cycles after the first three.
proc ::model::ring_run {vdd} {
    variable ring_temperatures
    variable ring_currents
    set half [expr {$vdd / 2.0}]
    set control [list \
        "save out" \
        "foreach t $ring_temperatures" \
        "  option temp = \$t" \
        "  foreach amps $ring_currents" \
        "    alter ibias dc = \$amps" \
        "    let tstop = 1.5e-6 + 11 / (2.0e12 * \$amps)" \
        "    tran 1n \$&tstop 0 5n" \
        "    meas tran first when v(out) = $half rise = 4" \
        "    meas tran last when v(out) = $half rise = 10" \
        "    let period = (last - first) / 6" \
        {    echo "ring $t $amps $&period"} \
        "    destroy all" \
        "  end" \
        "end" \
        "rusage time"]
    return [block_run ring "Fentherm ring for the model" model_ring.inc $vdd $control ring 3 \
        [expr {[llength $ring_temperatures] * [llength $ring_currents]}]]
}

# Fits

# Quadratic V0 (1 + TC1 dT + TC2 dT^2) through pairs {celsius value}
# The rows are weighted by their own size, so the fit minimises relative error.
proc ::model::fit_relative {pairs} {
    variable nominal
    set rows {}
    foreach pair $pairs {
        lassign $pair celsius value
        set delta [expr {$celsius - $nominal}]
        lappend rows [list [expr {1.0 / $value}] $value 1.0 $delta [expr {$delta * $delta}]]
    }
    lassign [least_squares $rows] c0 c1 c2
    return [list $c0 [expr {$c1 / $c0}] [expr {$c2 / $c0}]]
}

# Generator fit
# The unit resistance R(T) comes from the unit beside the generators. Each
# generator's gain is its output current, as its ring bias takes it, over UT / R(T)
# or V_REF / R(T). No unit count or copy ratio enters: a generator that departs from
# its design is followed, and the comparison with the whole core checks how the
# blocks are joined.
proc ::model::fit_generators {records vref} {
    set units {}
    foreach record $records {
        lassign $record celsius ptat reference unit_ohms
        lappend units [list $celsius $unit_ohms]
    }
    lassign [fit_relative $units] r0 r1 r2
    set fit [dict create UNIT_OHMS $r0 UNIT_TC1 $r1 UNIT_TC2 $r2 VREF $vref]

    set ptat_gains {}
    set reference_gains {}
    foreach record $records {
        lassign $record celsius ptat reference
        set ohms [unit_resistance $fit $celsius]
        lappend ptat_gains [list $celsius [expr {$ptat * $ohms / [thermal_voltage $celsius]}]]
        lappend reference_gains [list $celsius [expr {$reference * $ohms / $vref}]]
    }
    lassign [fit_relative $ptat_gains] p0 p1 p2
    lassign [fit_relative $reference_gains] g0 g1 g2
    return [dict merge $fit [dict create \
        PTAT_GAIN $p0 PTAT_GAIN_TC1 $p1 PTAT_GAIN_TC2 $p2 \
        REFERENCE_GAIN $g0 REFERENCE_GAIN_TC1 $g1 REFERENCE_GAIN_TC2 $g2]]
}

# The generator equations of rtl/fentherm_model.sv

proc ::model::relative {value tc1 tc2 celsius} {
    variable nominal
    set delta [expr {$celsius - $nominal}]
    return [expr {$value * (1.0 + $tc1 * $delta + $tc2 * $delta * $delta)}]
}

proc ::model::unit_resistance {fit celsius} {
    return [relative [dict get $fit UNIT_OHMS] [dict get $fit UNIT_TC1] [dict get $fit UNIT_TC2] $celsius]
}

proc ::model::ptat_current {fit celsius} {
    set gain [relative [dict get $fit PTAT_GAIN] [dict get $fit PTAT_GAIN_TC1] [dict get $fit PTAT_GAIN_TC2] $celsius]
    return [expr {$gain * [thermal_voltage $celsius] / [unit_resistance $fit $celsius]}]
}

proc ::model::reference_current {fit celsius} {
    set gain [relative [dict get $fit REFERENCE_GAIN] [dict get $fit REFERENCE_GAIN_TC1] \
        [dict get $fit REFERENCE_GAIN_TC2] $celsius]
    return [expr {$gain * [dict get $fit VREF] / [unit_resistance $fit $celsius]}]
}

# Worst difference in percent of each generator's run from its fitted equation,
# PTAT then reference
proc ::model::generator_residuals {fit records} {
    set residuals {}
    foreach column {1 2} equation {ptat_current reference_current} {
        set worst 0.0
        foreach record $records {
            set celsius [lindex $record 0]
            set ratio [expr {[lindex $record $column] / [$equation $fit $celsius]}]
            set worst [expr {max($worst, abs($ratio - 1))}]
        }
        lappend residuals [expr {100 * $worst}]
    }
    return $residuals
}

# Ring period (a + b ln(I / 1 uA)) / I + d at each ring temperature
# With x the current in microamps, period times x is linear in 1, ln x and x. The
# rows are weighted by their own size, so the fit minimises relative error.
proc ::model::fit_ring {records} {
    variable ring_temperatures
    set fit [dict create]
    set worst 0.0
    foreach celsius $ring_temperatures name {COLD MIDDLE HOT} {
        set rows {}
        foreach record $records {
            lassign $record temperature amps period
            if {$temperature != $celsius} continue
            set x [expr {$amps / 1e-6}]
            set y [expr {$period * $x}]
            lappend rows [list [expr {1.0 / $y}] $y 1.0 [expr {log($x)}] $x]
        }
        lassign [least_squares $rows] a b d
        dict set fit RING_${name}_C [format %.1f $celsius]
        dict set fit RING_A_$name [expr {$a * 1e-6}]
        dict set fit RING_B_$name [expr {$b * 1e-6}]
        dict set fit RING_D_$name $d
        foreach row $rows {
            lassign $row weight y one logarithm x
            set worst [expr {max($worst, abs(($a + $b * $logarithm + $d * $x) / $y - 1))}]
        }
    }
    return [list $fit [expr {100 * $worst}]]
}

# Time for both currents to come within 1% of their final values, the worst over
# the temperatures, with the model's equations as the design values
proc ::model::settle_seconds {fit} {
    variable generator_temperatures
    variable enable_seconds
    set worst 0.0
    foreach celsius $generator_temperatures {
        set table [measure::read_table [file join [sim::environment SIGNOFF_DIR] generators_$celsius.txt] 3]
        lassign $table times ptat reference
        foreach values [list $ptat $reference] design [list [ptat_current $fit $celsius] [reference_current $fit $celsius]] {
            set seconds [measure::settle_time $times $values $enable_seconds 0.01 $design]
            set worst [expr {max($worst, $seconds)}]
        }
    }
    return $worst
}

# Whole core

# Frequency ratios of the whole core at each temperature, as the trim and supply
# benches take them, all three runs at once
proc ::model::transistor_ratios {celsius_list vdd} {
    variable ratio_cycles
    set runs [lmap celsius $celsius_list {list transistors_[figure_name $celsius] $celsius $vdd}]
    set results [sim::ratios $runs [llength $runs] $ratio_cycles]
    return [lmap run $runs {lindex [dict get $results [lindex $run 0]] 0}]
}

# Model sweep

# Parameter overrides for the model instance of tb/fentherm_model_sweep.sv
proc ::model::write_fit {path fit} {
    set lines {}
    dict for {name value} $fit {
        lappend lines "    .$name\($value\)"
    }
    set channel [open $path w]
    puts $channel "// Written by scripts/model.tcl from this run's block simulations"
    puts $channel [join $lines ",\n"]
    close $channel
}

# 1024-cycle conversions from -40 to 125 C in Icarus, with the controller unchanged
proc ::model::sweep {fit} {
    set folder [sim::environment SIGNOFF_DIR]
    write_fit [file join $folder model_fit.svh] $fit
    set program [file join $folder model_sweep.vvp]
    set log [file join $folder model_sweep.log]
    set sources [lmap name {tb/fentherm_model_sweep.sv rtl/fentherm_model.sv rtl/fentherm_ctrl.sv} {
        file join $sim::root $name
    }]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -I $folder -o $program {*}$sources >& $log}]} {
        error "model: iverilog failed, see $log"
    }
    if {[catch {exec vvp -n $program >& $log}]} {
        error "model: the model sweep failed, see $log"
    }
    set values [dict create]
    foreach {line name value} [regexp -all -line -inline {^(\w+) = (\S+)$} [measure::read_text $log model]] {
        dict set values $name $value
    }
    return $values
}

# Temperature and value of each sweep figure PREFIX_tNN, from -40 to 125 C
proc ::model::sweep_pairs {sweep prefix} {
    set pairs {}
    for {set celsius -40} {$celsius <= 125} {incr celsius 5} {
        set name ${prefix}_[figure_name $celsius]
        if {![dict exists $sweep $name]} {
            error "model: the sweep printed no $name"
        }
        lappend pairs [list $celsius [dict get $sweep $name]]
    }
    return $pairs
}

# Worst error after the trim at 0 and 100 C, with its sign
proc ::model::worst_error {pairs} {
    return [measure::worst [lmap pair [measure::trim_error $pairs 0 100] {lindex $pair 1}]]
}

# Each model ratio's distance from the transistors' in degrees, on the transistors'
# mean slope between the first and last of the triples {celsius transistor model}
proc ::model::difference_degrees {triples} {
    lassign [lindex $triples 0] cold cold_ratio
    lassign [lindex $triples end] hot hot_ratio
    if {$hot == $cold || $hot_ratio == $cold_ratio} {
        error "model: no slope between [lindex $triples 0] and [lindex $triples end]"
    }
    set slope [expr {($hot_ratio - $cold_ratio) / double($hot - $cold)}]
    return [lmap triple $triples {
        lassign $triple celsius ratio model_ratio
        expr {($model_ratio - $ratio) / $slope}
    }]
}

proc ::model::figure_name {celsius} {
    return [string map {- m} "t$celsius"]
}

proc ::model::main {} {
    variable compare_temperatures
    set vdd [sim::environment SIGNOFF_VDD]

    # block runs and fits
    set generators [generator_run $vdd]
    set fit [fit_generators $generators [sim::environment SIGNOFF_VREF]]
    lassign [fit_ring [ring_run $vdd]] ring_fit ring_residual
    set fit [dict merge $fit $ring_fit]
    dict set fit SETTLE_SECONDS [settle_seconds $fit]
    lassign [generator_residuals $fit $generators] ptat_residual reference_residual

    # model conversions
    set sweep [sweep $fit]
    set pairs [sweep_pairs $sweep count]
    set errors [measure::trim_error $pairs 0 100]

    # error terms: the settled ratio without the count's quantisation, and the
    # currents alone, as if each ring's frequency followed its current exactly
    set settled_error [worst_error [sweep_pairs $sweep ratio]]
    set generators_error [worst_error [sweep_pairs $sweep current_ratio]]

    # transistors
    set worst 0.0
    set comparison {}
    set triples {}
    foreach celsius $compare_temperatures ratio [transistor_ratios $compare_temperatures $vdd] {
        set name [figure_name $celsius]
        set model_ratio [dict get $sweep model_ratio_$name]
        set difference [expr {100 * ($model_ratio / $ratio - 1)}]
        lappend comparison $name $ratio $model_ratio $difference
        lappend triples [list $celsius $ratio $model_ratio]
        set worst [expr {max($worst, abs($difference))}]
    }
    set degrees [difference_degrees $triples]

    # figures
    dict for {name value} $fit {
        puts "[string tolower $name] = $value"
    }
    puts "ptat_equation_pct = [format %.4f $ptat_residual]"
    puts "reference_equation_pct = [format %.4f $reference_residual]"
    puts "ring_fit_pct = [format %.4f $ring_residual]"
    foreach {name ratio model_ratio difference} $comparison degc $degrees {
        puts "transistor_ratio_$name = [format %.6f $ratio]"
        puts "model_ratio_$name = [format %.6f $model_ratio]"
        puts "difference_${name}_pct = [format %.4f $difference]"
        puts "difference_${name}_degc = [format %.3f $degc]"
    }
    foreach pair $pairs error $errors {
        set name [figure_name [lindex $pair 0]]
        puts "count_$name = [lindex $pair 1]"
        puts "error_${name}_degc = [format %.3f [lindex $error 1]]"
    }
    puts "settled_error_degc = [format %.3f $settled_error]"
    puts "generators_error_degc = [format %.3f $generators_error]"
    set worst_error [measure::worst [lmap pair $errors {lindex $pair 1}]]
    puts "signed_trim_error_degc = [format %.3f $worst_error]"
    puts "trim_error_degc = [format %.3f [expr {abs($worst_error)}]]"
    puts "agreement_pct = [format %.4f $worst]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    model::main
}
