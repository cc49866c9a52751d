package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here signals.tcl]
source [file join $here .. scripts noise.tcl]

namespace eval ::noise_test {
    variable pi [expr {acos(-1)}]
}

proc ::noise_test::close_to {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# Frequencies as the deck's sweep, 20 points a decade from 1 Hz to 10 MHz
proc ::noise_test::sweep {} {
    set frequencies {}
    for {set k 0} {$k <= 140} {incr k} {
        lappend frequencies [expr {10.0 ** ($k / 20.0)}]
    }
    return $frequencies
}

# Spectrum as ngspice writes an ASCII raw file, from a list of names and a
# command per column that gives the density at a frequency
proc ::noise_test::write_spectrum {path columns {frequencies {}}} {
    if {$frequencies eq {}} {
        set frequencies [sweep]
    }
    set names {frequency}
    foreach {name command} $columns {
        lappend names $name
    }
    set channel [open $path w]
    puts $channel "Title: * noise test"
    puts $channel "Plotname: Noise Spectral Density Curves"
    puts $channel "Flags: real"
    puts $channel "No. Variables: [llength $names]"
    puts $channel "No. Points: [llength $frequencies]"
    puts $channel "Variables:"
    puts $channel "\t0\tfrequency\tfrequency grid=3"
    set index 0
    foreach {name command} $columns {
        puts $channel "\t[incr index]\t$name\tvoltage-density"
    }
    puts $channel "Values:"
    set point 0
    foreach frequency $frequencies {
        puts $channel " $point\t[format %.15e $frequency]"
        foreach {name command} $columns {
            puts $channel "\t[format %.15e [{*}$command $frequency]]"
        }
        puts $channel ""
        incr point
    }
    close $channel
    return $path
}

proc ::noise_test::flat {density frequency} {
    return $density
}

proc ::noise_test::rising {density frequency} {
    return [expr {$density * $frequency}]
}

proc ::noise_test::write_operating {path reference ptat {skip {}}} {
    set text ""
    foreach {name value} [list reference_frequency_hz $reference ptat_frequency_hz $ptat \
                              reference_current_a 0.4e-6 ptat_current_a 0.9e-6] {
        if {$name ne $skip} {
            append text "$name $value\n"
        }
    }
    signals::write_text $path $text
}

# Run folder with the four spectra flat at the given densities
proc ::noise_test::flat_run {name ptat ref diff {reference 1.5e6} {ptat_frequency 3.0e6} {ring 4e-6}} {
    set folder [signals::folder noise/$name]
    foreach which {ptat ref diff ring} density [list $ptat $ref $diff $ring] {
        write_spectrum [file join $folder spectrum_$which.raw] \
            [list onoise_spectrum [list noise_test::flat $density]]
    }
    write_operating [file join $folder operating.txt] $reference $ptat_frequency
    return $folder
}

# Count noise of a flat relative density d over a window T, typed out again:
# N sqrt(d^2 (1 / (2 T) - 1 Hz)), since sinc^2 integrates to 1 / (2 T) from zero
# and is 1 below the sweep's first hertz.
proc ::noise_test::flat_answer {density cycles reference ptat} {
    set length [expr {$cycles / $reference}]
    set count [expr {$cycles * $ptat / $reference}]
    return [expr {$count * $density * sqrt(1 / (2 * $length) - 1.0)}]
}

# Known spectra

test noise-flat-128 {a flat 1e-6/sqrt(Hz) difference gives N d sqrt(1/2T) at W 128} -body {
    set figures [noise::figures [noise_test::flat_run flat 1e-6 1e-6 1e-6] 1.2 27]
    noise_test::close_to [dict get $figures diff_128] [noise_test::flat_answer 1e-6 128 1.5e6 3.0e6] 0.01
} -result 1

test noise-flat-1024 {the same spectrum at W 1024, a window eight times longer} -body {
    set figures [noise::figures [noise_test::flat_run flat 1e-6 1e-6 1e-6] 1.2 27]
    noise_test::close_to [dict get $figures diff_1024] [noise_test::flat_answer 1e-6 1024 1.5e6 3.0e6] 0.01
} -result 1

test noise-flat-value {the W 128 figure is 0.0196 counts, typed in} -body {
    set figures [noise::figures [noise_test::flat_run flat 1e-6 1e-6 1e-6] 1.2 27]
    format %.4f [dict get $figures diff_128]
} -result 0.0196

test noise-uses-difference {the count follows the difference spectrum, not the two generators'} -body {
    set figures [noise::figures [noise_test::flat_run difference 1e-6 3e-6 2e-6] 1.2 27]
    list [noise_test::close_to [dict get $figures diff_128] [noise_test::flat_answer 2e-6 128 1.5e6 3.0e6] 0.01] \
        [noise_test::close_to [dict get $figures ptat_128] [noise_test::flat_answer 1e-6 128 1.5e6 3.0e6] 0.01] \
        [noise_test::close_to [dict get $figures ref_128] [noise_test::flat_answer 3e-6 128 1.5e6 3.0e6] 0.01]
} -result {1 1 1}

test noise-stage {the stage figure follows the spectrum of the stage currents} -body {
    set figures [noise::figures [noise_test::flat_run stage 1e-6 1e-6 1e-6] 1.2 27]
    noise_test::close_to [dict get $figures ring_128] [noise_test::flat_answer 4e-6 128 1.5e6 3.0e6] 0.01
} -result 1

test noise-swapped-rings {swapped ring frequencies give the swapped count and window} -body {
    set figures [noise::figures [noise_test::flat_run swapped 1e-6 1e-6 1e-6 3.0e6 1.5e6] 1.2 27]
    noise_test::close_to [dict get $figures diff_128] [noise_test::flat_answer 1e-6 128 3.0e6 1.5e6] 0.01
} -result 1

test noise-rising {a density rising as f weighs the mean of sin^2 far above 1/T} -body {
    # With d = d1 f, d^2 sinc^2(pi f T) = d1^2 sin^2(pi f T) / (pi T)^2, whose integral
    # over the sweep is d1^2 (10 MHz - 1 Hz) / (2 (pi T)^2).
    set length [expr {128 / 1.5e6}]
    set frequencies [noise_test::sweep]
    set densities [lmap frequency $frequencies {expr {1e-9 * $frequency}}]
    set expected [expr {1e-18 * (1e7 - 1) / (2 * ($noise_test::pi * $length) ** 2)}]
    noise_test::close_to [noise::window_variance $frequencies $densities $length] $expected 0.01
} -result 1

test noise-steep-tail {a steep fall to tiny densities far above 1/T neither overflows nor adds} -body {
    set length [expr {128 / 1.5e6}]
    set frequencies [noise_test::sweep]
    set densities [lmap frequency $frequencies {
        expr {$frequency <= 1e5 ? 1e-6 : 1e-6 * ($frequency / 1e5) ** -40}
    }]
    set head [noise::window_variance [lrange $frequencies 0 100] [lrange $densities 0 100] $length]
    noise_test::close_to [noise::window_variance $frequencies $densities $length] $head 0.001
} -result 1

# Ring jitter and scale

test noise-period-jitter {kT/C jitter of a 1.5 MHz ring at 0.4 uA, 1.2 V, 27 C is 107 ps} -body {
    # C = 0.4 uA / (10 x 1.5 MHz x 0.6 V) = 44.4 fF, sqrt(10 k T C) / I = 107.3 ps
    noise_test::close_to [noise::period_jitter 1.5e6 0.4e-6 1.2 27] 1.0729e-10 0.01
} -result 1

test noise-jitter-counts {the window and the PTAT edges add their jitter by random walk} -body {
    set operating [dict create reference_frequency_hz 1.5e6 ptat_frequency_hz 3.0e6 \
        reference_current_a 0.4e-6 ptat_current_a 0.9e-6]
    set reference [noise::period_jitter 1.5e6 0.4e-6 1.2 27]
    set ptat [noise::period_jitter 3.0e6 0.9e-6 1.2 27]
    set expected [expr {3.0e6 * sqrt(128 * $reference ** 2 + 256 * $ptat ** 2)}]
    noise_test::close_to [noise::jitter_counts 128 $operating 1.2 27] $expected 1e-9
} -result 1

test noise-degrees {a count at ratio 2 and 27 C is 1.17 C at W 128 and 0.147 C at W 1024} -body {
    set operating [dict create reference_frequency_hz 1.5e6 ptat_frequency_hz 3.0e6]
    list [format %.4f [noise::degrees_per_count 128 $operating 27]] \
        [format %.5f [noise::degrees_per_count 1024 $operating 27]]
} -result {1.1725 0.14656}

# Devices and resistors

proc ::noise_test::device_run {order} {
    set folder [signals::folder noise/devices_$order]
    set total [expr {sqrt(5) * 1e-6}]
    set columns [list onoise_spectrum [list noise_test::flat $total]]
    set devices [list \
        onoise_n.xptat.xm5.nsg13_lv_nmos [list noise_test::flat 2e-6] \
        onoise_n.xptat.xm5.nsg13_lv_nmos_flicker [list noise_test::flat 1.5e-6] \
        onoise_n.xptat.xm5.nsg13_lv_nmos_idid [list noise_test::flat 1.3e-6] \
        onoise_n.xref.xcore.xrr1.nr1 [list noise_test::flat 1e-6] \
        {onoise_n.xref.xcore.xrr1.nr1_body thermal noise} [list noise_test::flat 1e-6]]
    if {$order eq "reversed"} {
        set devices [concat [lrange $devices 6 end] [lrange $devices 0 5]]
    }
    write_spectrum [file join $folder spectrum_diff.raw] [concat $columns $devices]
    foreach which {ptat ref} {
        write_spectrum [file join $folder spectrum_$which.raw] \
            [list onoise_spectrum [list noise_test::flat 1e-6] \
                 onoise_n.xptat.xrp1.nr1 [list noise_test::flat 0.0]]
    }
    write_spectrum [file join $folder spectrum_ring.raw] \
        [list onoise_spectrum [list noise_test::flat [expr {sqrt(2) * 1e-6}]] \
             onoise_n.xbias_ref.xmnd.nsg13_lv_nmos [list noise_test::flat 1e-6] \
             onoise_n.xstage_down_ref_s.nsg13_lv_nmos [list noise_test::flat 1e-6]]
    write_operating [file join $folder operating.txt] 1.5e6 3.0e6
    return $folder
}

test noise-shares {device shares of the variance, largest first, in either column order} -body {
    set result {}
    foreach order {listed reversed} {
        set shares [dict get [noise::figures [noise_test::device_run $order] 1.2 27] shares]
        lappend result [lmap share $shares {list [lindex $share 0] [format %.3f [lindex $share 1]]}]
    }
    set result
} -result {{{n.xptat.xm5.nsg13_lv_nmos 0.800} {n.xref.xcore.xrr1.nr1 0.200}} {{n.xptat.xm5.nsg13_lv_nmos 0.800} {n.xref.xcore.xrr1.nr1 0.200}}}

test noise-blocks {block shares follow the path, and resistors are counted apart} -body {
    set blocks [dict get [noise::figures [noise_test::device_run listed] 1.2 27] blocks]
    lmap block {ptat_core ref_gen ring_bias ring_stage other resistors} {format %.3f [dict get $blocks $block]}
} -result {0.800 0.200 0.000 0.000 0.000 0.200}

test noise-stage-blocks {ring_bias and the stage replicas get blocks of their own} -body {
    set blocks [dict get [noise::figures [noise_test::device_run listed] 1.2 27] ring_blocks]
    lmap block {ptat_core ref_gen ring_bias ring_stage other} {format %.3f [dict get $blocks $block]}
} -result {0.000 0.000 0.500 0.500 0.000}

test noise-flicker {the flicker share counts the MOS flicker source alone} -body {
    # 1.5^2 of the total 5, in units of 1e-12/Hz
    format %.3f [dict get [noise::figures [noise_test::device_run listed] 1.2 27] flicker_128]
} -result 0.450

test noise-band {a flat spectrum puts 9 Hz of its 1/(2T) below 10 Hz} -body {
    set figures [noise::figures [noise_test::flat_run band 1e-6 1e-6 1e-6] 1.2 27]
    set length [expr {128 / 1.5e6}]
    noise_test::close_to [dict get $figures below_10hz_128] [expr {9.0 / (1 / (2 * $length) - 1)}] 0.02
} -result 1

test noise-silent-resistor {a resistor unit with a zero column in every spectrum is reported} -body {
    set figures [noise::figures [noise_test::device_run listed] 1.2 27]
    list [dict get $figures resistor_units] [dict get $figures silent_resistors]
} -result {2 n.xptat.xrp1.nr1}

# Broken inputs

test noise-missing-spectrum {a run without its difference spectrum fails} -body {
    set folder [noise_test::flat_run missing 1e-6 1e-6 1e-6]
    file delete [file join $folder spectrum_diff.raw]
    noise::figures $folder 1.2 27
} -returnCodes error -match glob -result {*cannot read*spectrum_diff.raw*}

test noise-missing-operating {a run without its operating values fails} -body {
    set folder [noise_test::flat_run no_operating 1e-6 1e-6 1e-6]
    file delete [file join $folder operating.txt]
    noise::figures $folder 1.2 27
} -returnCodes error -match glob -result {*cannot read*operating.txt*}

test noise-missing-current {operating values without the PTAT current fail} -body {
    set folder [noise_test::flat_run no_current 1e-6 1e-6 1e-6]
    noise_test::write_operating [file join $folder operating.txt] 1.5e6 3.0e6 ptat_current_a
    noise::figures $folder 1.2 27
} -returnCodes error -match glob -result {*has no ptat_current_a*}

test noise-zero-frequency {a ring frequency of zero fails} -body {
    set folder [noise_test::flat_run zero_frequency 1e-6 1e-6 1e-6]
    noise_test::write_operating [file join $folder operating.txt] 0 3.0e6
    noise::figures $folder 1.2 27
} -returnCodes error -match glob -result {*reference_frequency_hz 0, not a positive value*}

test noise-garbled {a density that is not a number fails} -body {
    set folder [noise_test::flat_run garbled 1e-6 1e-6 1e-6]
    set path [file join $folder spectrum_ref.raw]
    set channel [open $path]
    set text [read $channel]
    close $channel
    signals::write_text $path [regsub {1\.000000000000000e-06} $text nan]
    noise::figures $folder 1.2 27
} -returnCodes error -match glob -result {*spectrum_ref.raw point 0 of onoise_spectrum is not numeric: nan*}

test noise-truncated {a spectrum cut off inside its last point fails} -body {
    set folder [noise_test::flat_run truncated 1e-6 1e-6 1e-6]
    set path [file join $folder spectrum_ptat.raw]
    set channel [open $path]
    set text [read $channel]
    close $channel
    signals::write_text $path [string range $text 0 end-25]
    noise::figures $folder 1.2 27
} -returnCodes error -match glob -result {*spectrum_ptat.raw has 422 values, not 141 points of 2*}

test noise-no-variables {a spectrum without its list of variables fails} -body {
    set folder [noise_test::flat_run no_variables 1e-6 1e-6 1e-6]
    set path [file join $folder spectrum_diff.raw]
    set channel [open $path]
    set text [read $channel]
    close $channel
    signals::write_text $path [regsub {Variables:\n.*?\nValues:} $text {Values:}]
    noise::figures $folder 1.2 27
} -returnCodes error -match glob -result {*spectrum_diff.raw is not an ASCII raw file*}

test noise-no-total {a spectrum without the total output density fails} -body {
    set folder [noise_test::flat_run no_total 1e-6 1e-6 1e-6]
    noise_test::write_spectrum [file join $folder spectrum_diff.raw] \
        [list onoise_n.xptat.xm5.nsg13_lv_nmos [list noise_test::flat 1e-6]]
    noise::figures $folder 1.2 27
} -returnCodes error -match glob -result {*spectrum_diff.raw has no frequency and onoise_spectrum*}

test noise-zero-total {a total density of zero, a silent run, fails} -body {
    set folder [noise_test::flat_run zero_total 1e-6 0.0 1e-6]
    noise::figures $folder 1.2 27
} -returnCodes error -match glob -result {*spectrum_ref.raw has a total density of zero*}

test noise-other-sweep {spectra of different sweeps fail} -body {
    set folder [noise_test::flat_run other_sweep 1e-6 1e-6 1e-6]
    noise_test::write_spectrum [file join $folder spectrum_ptat.raw] \
        [list onoise_spectrum [list noise_test::flat 1e-6]] [lrange [noise_test::sweep] 0 end-1]
    noise::figures $folder 1.2 27
} -returnCodes error -match glob -result {*ptat spectrum has other frequencies*}

cleanupTests
