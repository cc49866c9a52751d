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
# A current that ends away from its design value has not started, so it gets no
# settling time. It is charged the whole run after enable instead, which fails the
# row, rather than giving no figure, which would read as a broken bench.
proc settle_or_run {times values design} {
    global enable
    if {[catch {measure::settle_time $times $values $enable 0.01 $design} settle]} {
        if {![string match "*not within 10%*" $settle]} {
            error $settle
        }
        puts "not_started = 1"
        return [expr {[lindex $times end] - $enable}]
    }
    return $settle
}

set ptat_settle [settle_or_run $times $ptat $ptat_design]
set reference_settle [settle_or_run $times $reference $reference_design]

puts "ptat_final_ua = [format %.4f [expr {[lindex $ptat end] * 1e6}]]"
puts "reference_final_ua = [format %.4f [expr {[lindex $reference end] * 1e6}]]"
puts "ptat_settle_us = [format %.2f [expr {$ptat_settle * 1e6}]]"
puts "reference_settle_us = [format %.2f [expr {$reference_settle * 1e6}]]"
puts "settle_us = [format %.2f [expr {max($ptat_settle, $reference_settle) * 1e6}]]"
