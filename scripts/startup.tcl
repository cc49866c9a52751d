# Start-up figures: time from enable until both currents stay within 1% of final

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] design.tcl]

set enable 12e-6
set temperature $env(SIGNOFF_TEMP)
set corner $env(SIGNOFF_RES)
set vref $env(SIGNOFF_VREF)

set table [measure::read_table [file join $env(SIGNOFF_DIR) currents.txt] 3]
lassign $table times ptat reference

set ptat_design [design::ptat_current $temperature $corner]
set reference_design [design::reference_current $temperature $corner $vref]
set ptat_settle [measure::settle_time $times $ptat $enable 0.01 $ptat_design]
set reference_settle [measure::settle_time $times $reference $enable 0.01 $reference_design]

puts "ptat_final_ua = [format %.4f [expr {[lindex $ptat end] * 1e6}]]"
puts "reference_final_ua = [format %.4f [expr {[lindex $reference end] * 1e6}]]"
puts "ptat_settle_us = [format %.2f [expr {$ptat_settle * 1e6}]]"
puts "reference_settle_us = [format %.2f [expr {$reference_settle * 1e6}]]"
puts "settle_us = [format %.2f [expr {max($ptat_settle, $reference_settle) * 1e6}]]"
