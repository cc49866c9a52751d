# Untrimmed reading at 27 C from the ratio over four reference periods, through the design line
#
# The design line is the ratio of the design currents, 2 * 21 V(R_P) / (5 vref) with
# V(R_P) a fixed number of UT, which is proportional to absolute temperature. Its
# offset from the real typical line drops out of the three-sigma figure, which is
# taken about the mean. Its slope is the current ratio's, a few percent steeper than
# the ring ratio's, so the figure reads a few percent high.

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] design.tcl]

set folder $env(SIGNOFF_DIR)
set vref $env(SIGNOFF_VREF)
set temperature $env(SIGNOFF_TEMP)

set table [measure::read_table [file join $folder clocks.txt] 3]
lassign $table times reference ptat
set level [expr {$env(SIGNOFF_VDD) / 2.0}]
set reference_edges [measure::rising_edges $times $reference $level]
set ptat_edges [measure::rising_edges $times $ptat $level]
# The window ends one reference edge before the last, so that a PTAT edge follows it
set ratio [measure::ratio_over $reference_edges $ptat_edges 4 [lindex $reference_edges end-1]]

set boltzmann_over_charge [expr {1.380649e-23 / 1.602176634e-19}]
set slope [expr {2.0 * $design::units_reference * $boltzmann_over_charge * [design::ptat_ratio 27] / ($design::units_ptat * $vref)}]
set reading [expr {$ratio / $slope - 273.15}]

puts "ratio = [format %.6f $ratio]"
puts "reading_degc = [format %.3f $reading]"
puts "error_degc = [format %.3f [expr {$reading - $temperature}]]"
