# ----------------------------------------------------------------------
# equations.tcl    Hand equations of the sense amplifier
# ----------------------------------------------------------------------
# SI units throughout: V, A, F, s, ohm, m.  Each procedure names the
# source of its equation.

namespace eval eq {}

proc eq::positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name = $value is not a positive number"
    }
}

# ----------------------------------------------------------------------
# Bitline
# ----------------------------------------------------------------------

# Bitline swing dV = dQ / C_BL (Design of a high speed and low power
# Sense Amplifier, section 1.1)
proc eq::bitline_swing {charge cbl} {
    positive C_BL $cbl
    expr {$charge / $cbl}
}

# Time for a cell current to develop a swing, t = C_BL dV / I_cell
# (Design of a high speed and low power Sense Amplifier, section 1.1)
proc eq::development_time {cbl swing current} {
    positive C_BL $cbl
    positive I_cell $current
    expr {$cbl * $swing / $current}
}

# Voltage-sense delay of a distributed RC bitline (Design of a high
# speed and low power Sense Amplifier, section 1.1, equation 1.2)
proc eq::voltage_sense_delay {rt ct rb} {
    positive R_T $rt
    positive C_T $ct
    expr {$rt * $ct / 2.0 * (1.0 + 2.0 * $rb / $rt)}
}

# Current-sense delay of a distributed RC bitline (Design of a high
# speed and low power Sense Amplifier, section 1.1, equation 1.3)
proc eq::current_sense_delay {rt ct rb} {
    positive R_T $rt
    positive C_T $ct
    expr {$rt * $ct / 2.0 * ($rb + $rt / 3.0) / ($rt + $rb)}
}

# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

# Square-law saturation current, Id = k'/2 W/L Vov^2
proc eq::saturation_current {kprime width length overdrive} {
    positive k' $kprime
    positive W $width
    positive L $length
    if {$overdrive <= 0} {
        return 0.0
    }
    expr {$kprime / 2.0 * $width / $length * $overdrive * $overdrive}
}

# Square-law transconductance at a drain current, gm = sqrt(2 k' W/L Id)
proc eq::transconductance {kprime width length current} {
    positive k' $kprime
    positive W $width
    positive L $length
    if {$current <= 0} {
        return 0.0
    }
    expr {sqrt(2.0 * $kprime * $width / $length * $current)}
}

# ----------------------------------------------------------------------
# Latch
# ----------------------------------------------------------------------

# Integration before regeneration, t_int = C V / I: the time that a
# current takes to pull a node far enough to turn the latch on (latch
# large-signal model)
proc eq::integration {capacitance swing current} {
    positive C $capacitance
    positive I $current
    expr {$capacitance * $swing / $current}
}

# Regeneration, t_regen = (C / gm) ln(V_swing / dV_0) (latch small-signal
# model).  A start at or past the swing regenerates in no time.
proc eq::regeneration {capacitance gm swing start} {
    positive C $capacitance
    positive gm $gm
    positive V_swing $swing
    positive dV_0 $start
    if {$start >= $swing} {
        return 0.0
    }
    expr {$capacitance / $gm * log($swing / $start)}
}

# Input-referred offset, sigma_os^2 = sum (k_i A_VT,i / sqrt(W_i L_i))^2
# over the matched pairs (Pelgrom, with referral factors k_i).  Terms are
# {k avt width length} with A_VT in V m.
proc eq::offset {terms} {
    if {[llength $terms] == 0} {
        error "offset: no pair is given"
    }
    set sum 0.0
    foreach term $terms {
        if {[llength $term] != 4} {
            error "offset: term \"$term\" is not {k avt width length}"
        }
        lassign $term factor avt width length
        positive W $width
        positive L $length
        set sum [expr {$sum + pow($factor * $avt / sqrt($width * $length), 2)}]
    }
    expr {sqrt($sum)}
}

# Energy drawn from the supply over one cycle, E = sum C V_DD dV by
# charge balance.  Nodes are {capacitance swing}.
proc eq::energy {vdd nodes} {
    positive V_DD $vdd
    set sum 0.0
    foreach node $nodes {
        lassign $node capacitance swing
        set sum [expr {$sum + $capacitance * $vdd * $swing}]
    }
    return $sum
}

# Kickback of an input pair on its bitline, by charge balance with the
# channel charge: dV_BL = (C_ox W L (V_BL - V_tn) + C_ov (dV_x + V_tail0))
# / (C_BL + C_gate)
proc eq::kickback {cox width length vbl vtn cov swing_x tail_start cbl cgate} {
    positive C_BL $cbl
    set channel [expr {$cox * $width * $length * max(0.0, $vbl - $vtn)}]
    set overlap [expr {$cov * $width * ($swing_x + $tail_start)}]
    expr {($channel + $overlap) / ($cbl + $cgate)}
}
