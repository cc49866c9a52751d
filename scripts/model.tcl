# Model bench: fits the real-number model from block runs at this corner, sweeps
# its 1024-cycle conversions with the controller, and compares its ratio with the
# transistors'

source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] design.tcl]

namespace eval ::model {
    variable generator_temperatures {-40 0 40 80 125}
    # The ring's period bends with temperature at a fixed current, so a third
    # temperature between the ends lets the model follow it (doc/model.md).
    variable ring_temperatures {-40 40 125}
    variable ring_currents {0.3e-6 0.4e-6 0.5e-6 0.7e-6 0.9e-6 1.1e-6 1.3e-6}
    variable compare_temperatures {-40 27 125}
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

# Polynomial of the temperature step from 27 C
proc ::model::quadratic {coefficients celsius} {
    variable nominal
    lassign $coefficients c0 c1 c2
    set delta [expr {$celsius - $nominal}]
    return [expr {$c0 + $c1 * $delta + $c2 * $delta * $delta}]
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

# Block runs

# One deck of a block's bench in benches/, with its records counted
proc ::model::block_run {name title include vdd control tag width count} {
    set deck [join [list \
        "* $title" \
        [sim::header $::model::nominal $vdd] \
        ".include [sim::environment SIGNOFF_NETLIST]" \
        ".include [file join $sim::root benches $include]" \
        ".control" {*}$control ".endc" ".end"] \n]
    set found [records [sim::run $name $deck] $tag $width]
    if {[llength $found] != $count} {
        error "model: [llength $found] $name runs of $count"
    }
    return $found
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
        "save i(vprobe_ptat) i(vprobe_ref) v(xptat.s5) v(xptat.q) v(unit) i(vunit)" \
        "set wr_singlescale" \
        "foreach t $generator_temperatures" \
        "  option temp = \$t" \
        "  tran 10n $run_seconds" \
        "  let vrp = v(xptat.s5) - v(xptat.q)" \
        "  let unit_ohms = -v(unit) / i(vunit)" \
        "  meas tran ptat avg i(vprobe_ptat) from=$from to=$run_seconds" \
        "  meas tran reference avg i(vprobe_ref) from=$from to=$run_seconds" \
        "  meas tran vrp_mean avg vrp from=$from to=$run_seconds" \
        "  meas tran unit_mean avg unit_ohms from=$from to=$run_seconds" \
        {  echo "generator $t $&ptat $&reference $&vrp_mean $&unit_mean"} \
        "  wrdata [file join [sim::environment SIGNOFF_DIR] generators_]{\$t}.txt i(vprobe_ptat) i(vprobe_ref)" \
        "  destroy all" \
        "end" \
        "rusage time"]
    return [block_run generators "Fentherm generators for the model" model_generators.inc \
        $vdd $control generator 5 [llength $generator_temperatures]]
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

# Unit resistance R0 (1 + TC1 dT + TC2 dT^2) and V(R_P)/UT as a quadratic
# The copy gains and unit counts stay at their design values, so a generator that
# departs from its equation shows in the model's agreement with the transistors.
proc ::model::fit_generators {records} {
    variable nominal
    set resistor_rows {}
    set voltage_rows {}
    foreach record $records {
        lassign $record celsius ptat reference vrp unit_ohms
        set delta [expr {$celsius - $nominal}]
        lappend resistor_rows [list [expr {1.0 / $unit_ohms}] $unit_ohms 1.0 $delta [expr {$delta * $delta}]]
        set ratio [expr {$vrp / [thermal_voltage $celsius]}]
        lappend voltage_rows [list [expr {1.0 / $ratio}] $ratio 1.0 $delta [expr {$delta * $delta}]]
    }
    lassign [least_squares $resistor_rows] r0 r1 r2
    lassign [least_squares $voltage_rows] x0 x1 x2
    return [dict create \
        PTAT_UNITS $::design::units_ptat REFERENCE_UNITS $::design::units_reference \
        UNIT_OHMS $r0 UNIT_TC1 [expr {$r1 / $r0}] UNIT_TC2 [expr {$r2 / $r0}] \
        VRP_UT $x0 VRP_UT_TC1 $x1 VRP_UT_TC2 $x2 \
        PTAT_COPY $::design::ptat_copy REFERENCE_COPY 1.0]
}

# The generator equations of rtl/fentherm_model.sv, for the fit residuals
proc ::model::unit_resistance {fit celsius} {
    variable nominal
    set delta [expr {$celsius - $nominal}]
    return [expr {[dict get $fit UNIT_OHMS] * (1.0 + [dict get $fit UNIT_TC1] * $delta \
        + [dict get $fit UNIT_TC2] * $delta * $delta)}]
}

proc ::model::ptat_current {fit celsius} {
    set ratio [quadratic [list [dict get $fit VRP_UT] [dict get $fit VRP_UT_TC1] [dict get $fit VRP_UT_TC2]] $celsius]
    return [expr {[dict get $fit PTAT_COPY] * [thermal_voltage $celsius] * $ratio \
        / ([dict get $fit PTAT_UNITS] * [unit_resistance $fit $celsius])}]
}

proc ::model::reference_current {fit celsius} {
    return [expr {[dict get $fit REFERENCE_COPY] * [sim::environment SIGNOFF_VREF] \
        / ([dict get $fit REFERENCE_UNITS] * [unit_resistance $fit $celsius])}]
}

# Each generator's run against its equation: the mean ratio, which is the measured
# copy gain over its design value, and the worst difference in percent
proc ::model::generator_residuals {fit records} {
    set residuals {}
    foreach column {1 2} equation {ptat_current reference_current} {
        set sum 0.0
        set worst 0.0
        foreach record $records {
            set celsius [lindex $record 0]
            set ratio [expr {[lindex $record $column] / [$equation $fit $celsius]}]
            set sum [expr {$sum + $ratio}]
            set worst [expr {max($worst, abs($ratio - 1))}]
        }
        lappend residuals [expr {$sum / [llength $records]}] [expr {100 * $worst}]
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

proc ::model::figure_name {celsius} {
    return [string map {- m} "t$celsius"]
}

proc ::model::main {} {
    variable compare_temperatures
    set vdd [sim::environment SIGNOFF_VDD]

    # block runs and fits
    set generators [generator_run $vdd]
    set fit [fit_generators $generators]
    lassign [fit_ring [ring_run $vdd]] ring_fit ring_residual
    set fit [dict merge $fit $ring_fit]
    dict set fit VREF [sim::environment SIGNOFF_VREF]
    dict set fit SETTLE_SECONDS [settle_seconds $fit]
    lassign [generator_residuals $fit $generators] ptat_ratio ptat_residual reference_ratio reference_residual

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
    foreach celsius $compare_temperatures {
        set name [figure_name $celsius]
        lassign [sim::ratio transistors_$name $celsius $vdd] ratio
        set model_ratio [dict get $sweep model_ratio_$name]
        set difference [expr {100 * ($model_ratio / $ratio - 1)}]
        lappend comparison $name $ratio $model_ratio $difference
        set worst [expr {max($worst, abs($difference))}]
    }

    # figures
    dict for {name value} $fit {
        puts "[string tolower $name] = $value"
    }
    puts "ptat_to_equation = [format %.5f $ptat_ratio]"
    puts "ptat_equation_pct = [format %.4f $ptat_residual]"
    puts "reference_to_equation = [format %.5f $reference_ratio]"
    puts "reference_equation_pct = [format %.4f $reference_residual]"
    puts "ring_fit_pct = [format %.4f $ring_residual]"
    foreach {name ratio model_ratio difference} $comparison {
        puts "transistor_ratio_$name = [format %.6f $ratio]"
        puts "model_ratio_$name = [format %.6f $model_ratio]"
        puts "difference_${name}_pct = [format %.4f $difference]"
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
