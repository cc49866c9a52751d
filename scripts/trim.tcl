# Trim bench: the frequency ratio at eleven temperatures, trimmed at 0 and 100 C

source [file join [file dirname [info script]] sim.tcl]

set vdd [sim::environment SIGNOFF_VDD]
set temperatures {-40 -20 0 20 40 60 80 100 120 125}

# PTAT probes: the R_P branch current at 27 C and M5's Vds at 125 C
set probes {
    "let ptat_current_ua = abs(@n.xdut.xptat.xrp1.nr1[ibody]) * 1e6"
    "let m5_vds_v = v(xdut.xptat.d5)[0] - v(xdut.xptat.s5)[0]"
    "echo ptat_current_ua = $&ptat_current_ua"
    "echo m5_vds_v = $&m5_vds_v"
}
puts "ptat_current_ua = [dict get [sim::op_values op_t27 27 $vdd $probes] ptat_current_ua]"
puts "m5_vds_v = [dict get [sim::op_values op_t125 125 $vdd $probes] m5_vds_v]"

set pairs {}
foreach temperature $temperatures {
    set name [string map {- m} "t$temperature"]
    lassign [sim::ratio $name $temperature $vdd] ratio reference_frequency
    lappend pairs [list $temperature $ratio]
    puts "ratio_$name = [format %.6f $ratio]"
    puts "fref_${name}_mhz = [format %.4f [expr {$reference_frequency / 1e6}]]"
}

set errors [measure::trim_error $pairs 0 100]
foreach pair $errors {
    lassign $pair temperature error
    puts "error_[string map {- m} "t$temperature"]_degc = [format %.3f $error]"
}
set worst [measure::worst [lmap pair $errors {lindex $pair 1}]]
puts "signed_error_degc = [format %.3f $worst]"
puts "error_degc = [format %.3f [expr {abs($worst)}]]"
