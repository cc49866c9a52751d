# Design values of the generator currents, from the equations and the kit's rppd

namespace eval ::design {
    variable units_ptat 5
    variable units_reference 21
    # The core's output copies its R_P branch with two units
    variable ptat_copy 2
    # V(R_P) in UT at 27 C and its first and second temperature coefficients. The kit's
    # models give the bare pair about 3.0 UT rather than ln 16, falling as it warms.
    variable ptat_voltage_ut {3.006 -6.68e-4 2.41e-6}
}

# One rppd unit (w 0.5 um, l 68 um) at a temperature, for a passive corner
proc ::design::unit_resistance {temperature corner} {
    set sheet [dict get {typ 260.0 wcs 286.0 bcs 234.0} $corner]
    set delta [expr {$temperature - 27.0}]
    set body [expr {$sheet * 68.0 / 0.506 * (1 + 170e-6 * $delta + 0.4e-6 * $delta * $delta)}]
    set heads [expr {70.0 * (1 - 950e-6 * $delta)}]
    return [expr {$body + $heads}]
}

# V(R_P) over UT at a temperature
proc ::design::ptat_ratio {temperature} {
    variable ptat_voltage_ut
    lassign $ptat_voltage_ut value slope curvature
    set delta [expr {$temperature - 27.0}]
    return [expr {$value + $slope * $delta + $curvature * $delta * $delta}]
}

# Output of the PTAT core, the R_P branch current times its copy
proc ::design::ptat_current {temperature corner} {
    variable units_ptat
    variable ptat_copy
    set ratio [ptat_ratio $temperature]
    set thermal_voltage [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    return [expr {$ptat_copy * $thermal_voltage * $ratio / ($units_ptat * [unit_resistance $temperature $corner])}]
}

proc ::design::reference_current {temperature corner vref} {
    variable units_reference
    return [expr {$vref / ($units_reference * [unit_resistance $temperature $corner])}]
}
