# Noise of the count, estimated from the .noise spectra of the noise bench

package require Tcl 8.6

source [file join [file dirname [info script]] measure.tcl]

namespace eval ::noise {
    variable windows {128 1024}
    variable boltzmann 1.380649e-23
    # transitions in one ring period, a rise and a fall on each of five nodes
    variable transitions 10
    # Above this many multiples of 1/T the window's response is taken as its envelope average.
    variable envelope_start 50.0
    # integration steps across one lobe of sinc^2 below that
    variable steps_per_lobe 20
}

# Spectrum file
# ngspice writes the noise plot as an ASCII raw file. The names of the kit's
# resistor noise sources hold spaces, so each variable line is split at its tabs.
# Every density is in 1/sqrt(Hz).
proc ::noise::read_spectrum {path} {
    set text [measure::read_text $path noise]

    set split [string first "\nValues:\n" $text]
    if {$split < 0} {
        error "noise: $path is not an ASCII raw file"
    }
    set header [string range $text 0 $split-1]
    set values [string range $text [expr {$split + 9}] end]
    if {![regexp {\nNo\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)\s*\nVariables:\s*\n(.*)$} \
              $header -> count points variables]} {
        error "noise: $path is not an ASCII raw file"
    }
    if {![regexp {\nFlags:\s*real\s*\n} $header]} {
        error "noise: $path does not hold real values"
    }
    set names {}
    foreach line [split $variables \n] {
        set fields [split [string trim $line] \t]
        if {[llength $fields] != 3 || [lindex $fields 0] != [llength $names]} {
            error "noise: $path has an unreadable variable line: $line"
        }
        lappend names [lindex $fields 1]
    }
    if {[llength $names] != $count} {
        error "noise: $path lists [llength $names] variables, not $count"
    }
    if {[lindex $names 0] ne "frequency" || "onoise_spectrum" ni $names} {
        error "noise: $path has no frequency and onoise_spectrum"
    }

    set tokens [regexp -all -inline {\S+} $values]
    set stride [expr {$count + 1}]
    if {[llength $tokens] != $points * $stride} {
        error "noise: $path has [llength $tokens] values, not $points points of $count"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set columns [lrepeat $count {}]
    for {set point 0} {$point < $points} {incr point} {
        set base [expr {$point * $stride}]
        if {[lindex $tokens $base] != $point} {
            error "noise: $path has point [lindex $tokens $base] where $point belongs"
        }
        for {set column 0} {$column < $count} {incr column} {
            set field [lindex $tokens [expr {$base + 1 + $column}]]
            if {![regexp $number $field]} {
                error "noise: $path point $point of [lindex $names $column] is not numeric: $field"
            }
            lset columns $column end+1 $field
        }
    }

    set frequencies [lindex $columns 0]
    if {[llength $frequencies] < 2} {
        error "noise: $path holds fewer than two frequencies"
    }
    set previous 0.0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "noise: $path has frequencies that do not rise at $frequency"
        }
        set previous $frequency
    }
    set spectrum [dict create frequency $frequencies]
    foreach name [lrange $names 1 end] values [lrange $columns 1 end] {
        foreach value $values {
            if {$value < 0} {
                error "noise: $path has a negative density in $name"
            }
        }
        dict set spectrum $name $values
    }
    foreach value [dict get $spectrum onoise_spectrum] {
        if {$value <= 0} {
            error "noise: $path has a total density of zero"
        }
    }
    return $spectrum
}

# Operating values
# One name and one number a line, as the deck writes them.
proc ::noise::read_operating {path} {
    set text [measure::read_text $path noise]
    set values [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 2 || ![regexp $number [lindex $fields 1]]} {
            error "noise: $path has an unreadable line: $line"
        }
        dict set values {*}$fields
    }
    foreach name {reference_frequency_hz ptat_frequency_hz reference_current_a ptat_current_a} {
        if {![dict exists $values $name]} {
            error "noise: $path has no $name"
        }
        if {[dict get $values $name] <= 0} {
            error "noise: $path has $name [dict get $values $name], not a positive value"
        }
    }
    return $values
}

# Response of a window of length T to a frequency, sin(pi f T)^2 / (pi f T)^2
proc ::noise::window_response {frequency length} {
    set x [expr {acos(-1) * $frequency * $length}]
    if {$x == 0} {
        return 1.0
    }
    return [expr {(sin($x) / $x) ** 2}]
}

# Density squared between two points of the table, a power law in f
# It is taken through its logarithm, so that a steep law between two tiny
# densities cannot overflow.
proc ::noise::power_law {frequency f0 s0 f1 s1} {
    if {$s0 <= 0 || $s1 <= 0} {
        return [expr {$s0 + ($s1 - $s0) * ($frequency - $f0) / ($f1 - $f0)}]
    }
    set fraction [expr {log($frequency / $f0) / log($f1 / $f0)}]
    return [expr {exp(log($s0) + $fraction * log($s1 / $s0))}]
}

# exp(x) - 1 without the loss of digits near zero
proc ::noise::expm1 {x} {
    if {abs($x) < 1e-5} {
        return [expr {$x + $x * $x / 2.0}]
    }
    return [expr {exp($x) - 1}]
}

# Variance of the mean over a window of length T
# Integral of the one-sided density squared times sinc^2, from the first frequency
# of the table to the last. Each interval is a power law in f. Well below 1/T the
# interval is cut into steps of a twentieth of a lobe and integrated by Simpson's
# rule, and well above it sinc^2 is replaced by its mean, 1 / (2 (pi f T)^2), whose
# product with the power law is integrated in closed form.
proc ::noise::window_variance {frequencies densities length} {
    variable envelope_start
    variable steps_per_lobe
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 2} {
        error "noise: a spectrum needs matching frequencies and densities, at least two"
    }
    set pi [expr {acos(-1)}]
    set total 0.0
    for {set i 0} {$i < [llength $frequencies] - 1} {incr i} {
        set f0 [lindex $frequencies $i]
        set f1 [lindex $frequencies $i+1]
        set s0 [expr {[lindex $densities $i] ** 2}]
        set s1 [expr {[lindex $densities $i+1] ** 2}]
        if {$s0 == 0 && $s1 == 0} continue

        if {$f0 * $length >= $envelope_start && $s0 > 0 && $s1 > 0} {
            # Integrate s / f^2 from whichever end is larger, so that the power of
            # the interval's frequency ratio never exceeds one.
            set ratio [expr {log($f1 / $f0)}]
            set power [expr {log($s1 / $s0) / $ratio - 1}]
            set scale [expr {1 / (2 * ($pi * $length) ** 2)}]
            if {abs($power * $ratio) < 1e-12} {
                set piece [expr {$scale * $s0 / $f0 * $ratio}]
            } elseif {$power < 0} {
                set piece [expr {$scale * $s0 / $f0 * -[expm1 [expr {$power * $ratio}]] / -$power}]
            } else {
                set piece [expr {$scale * $s1 / $f1 * -[expm1 [expr {-$power * $ratio}]] / $power}]
            }
            set total [expr {$total + $piece}]
            continue
        }

        set steps [expr {max(8, int(ceil(($f1 - $f0) * $length * $steps_per_lobe)))}]
        set steps [expr {$steps + $steps % 2}]
        set step [expr {($f1 - $f0) / $steps}]
        set sum 0.0
        for {set k 0} {$k <= $steps} {incr k} {
            set frequency [expr {$f0 + $k * $step}]
            set weight [expr {$k == 0 || $k == $steps ? 1 : ($k % 2 ? 4 : 2)}]
            set value [expr {[power_law $frequency $f0 $s0 $f1 $s1] * [window_response $frequency $length]}]
            set sum [expr {$sum + $weight * $value}]
        }
        set total [expr {$total + $sum * $step / 3}]
    }
    return $total
}

# Count noise of a window from the relative current noise
# The count N is the PTAT ring's cycles while W reference cycles pass. A ring's
# frequency follows its current, so a relative current error is a relative
# frequency error, and N moves by N times the mean of the difference of the two
# over the window.
proc ::noise::count_noise {frequencies densities cycles operating} {
    set reference_frequency [dict get $operating reference_frequency_hz]
    set ratio [expr {[dict get $operating ptat_frequency_hz] / $reference_frequency}]
    set count [expr {$cycles * $ratio}]
    set length [expr {$cycles / $reference_frequency}]
    return [expr {$count * sqrt([window_variance $frequencies $densities $length])}]
}

# Period jitter of a ring from kT/C
# A stage node of capacitance C ramps at I/C through vdd/2, so the kT/C noise on it
# moves each transition by sqrt(k T C) / I. C is taken from the ring's own frequency
# and current, C = I / (10 f vdd/2), and the ten transitions of a period are
# independent. This leaves out the channel noise of the devices during a transition.
proc ::noise::period_jitter {frequency current vdd temperature} {
    variable boltzmann
    variable transitions
    set capacitance [expr {$current / ($transitions * $frequency * $vdd / 2.0)}]
    set thermal [expr {$boltzmann * ($temperature + 273.15)}]
    return [expr {sqrt($transitions * $thermal * $capacitance) / $current}]
}

# The reference ring's jitter moves the window's end by sqrt(W) periods' jitter, and
# the PTAT ring's moves its last edge by sqrt(N).
proc ::noise::jitter_counts {cycles operating vdd temperature} {
    set reference_frequency [dict get $operating reference_frequency_hz]
    set ptat_frequency [dict get $operating ptat_frequency_hz]
    set count [expr {$cycles * $ptat_frequency / $reference_frequency}]
    set reference_jitter [period_jitter $reference_frequency [dict get $operating reference_current_a] $vdd $temperature]
    set ptat_jitter [period_jitter $ptat_frequency [dict get $operating ptat_current_a] $vdd $temperature]
    return [expr {$ptat_frequency * sqrt($cycles * $reference_jitter ** 2 + $count * $ptat_jitter ** 2)}]
}

# Degrees a count at the run's temperature
# The ratio is proportional to absolute temperature, so one count is T / N.
proc ::noise::degrees_per_count {cycles operating temperature} {
    set ratio [expr {[dict get $operating ptat_frequency_hz] / [dict get $operating reference_frequency_hz]}]
    return [expr {($temperature + 273.15) / ($cycles * $ratio)}]
}

# Devices' shares of the count variance
# A device's total is the column onoise_DEVICE, beside its single sources
# onoise_DEVICE_SOURCE. The shares are sorted, largest first.
proc ::noise::device_shares {spectrum cycles operating} {
    set frequencies [dict get $spectrum frequency]
    set devices {}
    foreach name [dict keys $spectrum] {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} continue
        set source 0
        foreach index [regexp -all -indices -inline {_} $name] {
            set start [lindex $index 0]
            if {$start > 7 && [dict exists $spectrum [string range $name 0 $start-1]]} {
                set source 1
                break
            }
        }
        if {!$source} {
            lappend devices [string range $name 7 end]
        }
    }
    set reference_frequency [dict get $operating reference_frequency_hz]
    set length [expr {$cycles / $reference_frequency}]
    set total [window_variance $frequencies [dict get $spectrum onoise_spectrum] $length]
    set shares {}
    foreach device $devices {
        set variance [window_variance $frequencies [dict get $spectrum onoise_$device] $length]
        lappend shares [list $device [expr {$variance / $total}]]
    }
    return [lsort -real -decreasing -index 1 $shares]
}

# Resistor units with no noise in any spectrum
# A unit of rppd or rhigh is the kit's r3_cmc device nr1 inside the unit's subcircuit.
proc ::noise::silent_resistors {spectra} {
    set units {}
    foreach spectrum $spectra {
        foreach name [dict keys $spectrum] {
            if {[regexp {^onoise_(.*\.nr1)$} $name -> unit]} {
                dict lappend units $unit [dict get $spectrum $name]
            }
        }
    }
    set silent {}
    dict for {unit columns} $units {
        set loud 0
        foreach values $columns {
            foreach value $values {
                if {$value > 0} {
                    set loud 1
                }
            }
        }
        if {!$loud} {
            lappend silent $unit
        }
    }
    return [list [dict size $units] $silent]
}

# Shares of the count variance by block and by kind
# A device path starts with its block's instance in the noise deck, after the n
# that ngspice puts before a compiled model's instance.
proc ::noise::block_shares {shares} {
    set blocks {xptat ptat_core xref ref_gen xbias_* ring_bias xstage_* ring_stage}
    set result [dict create ptat_core 0.0 ref_gen 0.0 ring_bias 0.0 ring_stage 0.0 other 0.0 resistors 0.0]
    foreach share $shares {
        lassign $share device fraction
        set path [split $device .]
        if {[lindex $path 0] eq "n"} {
            set path [lrange $path 1 end]
        }
        set block other
        foreach {pattern name} $blocks {
            if {[string match $pattern [lindex $path 0]]} {
                set block $name
                break
            }
        }
        dict set result $block [expr {[dict get $result $block] + $fraction}]
        if {[lindex $path end] eq "nr1"} {
            dict set result resistors [expr {[dict get $result resistors] + $fraction}]
        }
    }
    return $result
}

# Flicker sources are the MOS models' flicker and the resistors' 1/f noise.
proc ::noise::flicker_share {spectrum cycles operating} {
    set frequencies [dict get $spectrum frequency]
    set length [expr {$cycles / [dict get $operating reference_frequency_hz]}]
    set total [window_variance $frequencies [dict get $spectrum onoise_spectrum] $length]
    set flicker 0.0
    foreach name [dict keys $spectrum] {
        if {[string match onoise_*_flicker $name] || [string match "onoise_* 1/f noise" $name]} {
            set flicker [expr {$flicker + [window_variance $frequencies [dict get $spectrum $name] $length]}]
        }
    }
    return [expr {$flicker / $total}]
}

# Share of the count variance from the sweep's start up to a frequency
proc ::noise::band_share {frequencies densities cycles operating limit} {
    set length [expr {$cycles / [dict get $operating reference_frequency_hz]}]
    set last -1
    foreach frequency $frequencies {
        if {$frequency > $limit * (1 + 1e-9)} break
        incr last
    }
    if {$last < 1} {
        return 0.0
    }
    set part [window_variance [lrange $frequencies 0 $last] [lrange $densities 0 $last] $length]
    return [expr {$part / [window_variance $frequencies $densities $length]}]
}

# Figures of one run
proc ::noise::figures {folder vdd temperature} {
    variable windows
    set operating [read_operating [file join $folder operating.txt]]
    set spectra [dict create]
    foreach name {ptat ref diff ring} {
        dict set spectra $name [read_spectrum [file join $folder spectrum_$name.raw]]
    }
    set frequencies [dict get $spectra diff frequency]
    foreach name {ptat ref ring} {
        if {[dict get $spectra $name frequency] ne $frequencies} {
            error "noise: the $name spectrum has other frequencies than the difference"
        }
    }

    set result [dict create]
    foreach cycles $windows {
        foreach name {ptat ref diff ring} {
            dict set result ${name}_$cycles [count_noise $frequencies \
                [dict get $spectra $name onoise_spectrum] $cycles $operating]
        }
        dict set result jitter_$cycles [jitter_counts $cycles $operating $vdd $temperature]
        dict set result degrees_$cycles [degrees_per_count $cycles $operating $temperature]
        dict set result flicker_$cycles [flicker_share [dict get $spectra diff] $cycles $operating]
        dict set result below_10hz_$cycles [band_share $frequencies \
            [dict get $spectra diff onoise_spectrum] $cycles $operating 10.0]
    }
    dict set result shares [device_shares [dict get $spectra diff] 128 $operating]
    dict set result blocks [block_shares [dict get $result shares]]
    dict set result ring_shares [device_shares [dict get $spectra ring] 128 $operating]
    dict set result ring_blocks [block_shares [dict get $result ring_shares]]
    lassign [silent_resistors [dict values $spectra]] units silent
    dict set result resistor_units $units
    dict set result silent_resistors $silent
    return $result
}

proc ::noise::report {figures} {
    variable windows
    foreach cycles $windows {
        set degrees [dict get $figures degrees_$cycles]
        set counts [dict get $figures diff_$cycles]
        set jitter [dict get $figures jitter_$cycles]
        puts "noise_counts_$cycles = [format %.4g $counts]"
        puts "noise_degc_$cycles = [format %.4g [expr {$counts * $degrees}]]"
        puts "noise_ptat_counts_$cycles = [format %.4g [dict get $figures ptat_$cycles]]"
        puts "noise_ref_counts_$cycles = [format %.4g [dict get $figures ref_$cycles]]"
        set stage [dict get $figures ring_$cycles]
        puts "noise_stage_counts_$cycles = [format %.4g $stage]"
        puts "noise_stage_degc_$cycles = [format %.4g [expr {$stage * $degrees}]]"
        puts "jitter_counts_$cycles = [format %.4g $jitter]"
        puts "jitter_degc_$cycles = [format %.4g [expr {$jitter * $degrees}]]"
        puts "degc_per_count_$cycles = [format %.4g $degrees]"
        puts "flicker_share_$cycles = [format %.3f [dict get $figures flicker_$cycles]]"
        puts "below_10hz_share_$cycles = [format %.3f [dict get $figures below_10hz_$cycles]]"
    }
    puts "quantisation_counts = 1"
    dict for {block fraction} [dict get $figures blocks] {
        puts "share_${block}_128 = [format %.3f $fraction]"
    }
    dict for {block fraction} [dict get $figures ring_blocks] {
        puts "stage_share_${block}_128 = [format %.3f $fraction]"
    }
    puts "resistor_units = [dict get $figures resistor_units]"
    puts "resistor_units_silent = [llength [dict get $figures silent_resistors]]"
    foreach unit [dict get $figures silent_resistors] {
        puts "silent resistor unit: $unit"
    }
    foreach share [lrange [dict get $figures shares] 0 7] {
        lassign $share device fraction
        puts [format "share of the generators' count variance at 128: %5.1f%% %s" [expr {100 * $fraction}] $device]
    }
    foreach share [lrange [dict get $figures ring_shares] 0 7] {
        lassign $share device fraction
        puts [format "share of the stage currents' count variance at 128: %5.1f%% %s" [expr {100 * $fraction}] $device]
    }
}

# Bench use: tclsh scripts/noise.tcl after the noise deck, in its run folder
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    noise::report [noise::figures $env(SIGNOFF_DIR) $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP)]
}
