# ----------------------------------------------------------------------
# device_rules.tcl    Kit minimum sizes of the drawn devices
# ----------------------------------------------------------------------

namespace eval device_rules {
    # Type                       W min   L min, in um
    variable minimum {
        sky130_fd_pr__nfet_01v8  {W 0.42  L 0.15}
        sky130_fd_pr__pfet_01v8  {W 0.42  L 0.15}
    }

    # Sizes are plain decimals in um, because ngspice reads a value such
    # as 2.0x as 2.0 without a word.
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

proc device_rules::known {type} {
    variable minimum
    dict exists $minimum $type
}

# Problem with one size of a device, or "" when it is legal
proc device_rules::problem {type parameter value} {
    variable minimum
    variable number

    if {![dict exists $minimum $type]} {
        return "no kit minimum is known for $type\
            (rule: every device type has a minimum W and L)"
    }
    if {![dict exists $minimum $type $parameter]} {
        return "$parameter is not a size of $type (rule: sizes are W and L)"
    }
    set least [dict get $minimum $type $parameter]
    if {![regexp $number $value]} {
        return "$parameter = \"$value\" is not a number\
            (rule: $parameter is a plain number in um)"
    }
    if {$value < $least - 1e-9} {
        return "$parameter = $value um is below the kit minimum\
            (rule: $parameter >= $least um)"
    }
    return ""
}
