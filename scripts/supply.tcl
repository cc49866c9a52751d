# Supply bench: shift of the trimmed reading at 27 C as vdd moves from 1.08 to 1.32 V
#
# The trim gain comes from the ratios at 0 and 100 C at 1.2 V in the same corner.

source [file join [file dirname [info script]] sim.tcl]

lassign [sim::ratio gain_t0 0 1.2] ratio_0
lassign [sim::ratio gain_t100 100 1.2] ratio_100
lassign [sim::ratio low_vdd 27 1.08] ratio_low
lassign [sim::ratio high_vdd 27 1.32] ratio_high

set gain [expr {100.0 / ($ratio_100 - $ratio_0)}]
puts "ratio_1v08 = [format %.6f $ratio_low]"
puts "ratio_1v32 = [format %.6f $ratio_high]"
puts "gain_degc_per_ratio = [format %.3f $gain]"
puts "shift_degc = [format %.3f [expr {abs($ratio_high - $ratio_low) * $gain}]]"
