# ----------------------------------------------------------------------
# size.tcl    Hand model and search of the latch amplifier
# ----------------------------------------------------------------------

namespace eval size {
    # Rows that the search must meet, and the margins it keeps on them
    variable binding  {offset_sigma delay_tt delay_ss energy_tt kickback}
    variable margin   0.95

    # A sigma from 40 samples has a standard error of about 11%, so the
    # offset target sits a sixth under its limit: 10 mV for 12 mV
    variable offset_share [expr {10.0 / 12.0}]

    # Share of the delay that wire resistance cost the drawn block: 389.4
    # ps on RC extraction against 361.4 ps with the resistors shorted
    variable wire_resistance 0.077

    # Body effect of nfet_01v8, which the characterisation does not
    # measure: gamma in V^0.5 and 2 phi_F in V, values usual for the node
    variable gamma    0.45
    variable two_phi  0.8

    # Layout constants of the turned strips at the slice pitch, um
    variable column   0.28
    variable lengths  {}

    # Search grid, within the finger widths that the slice pitch holds.
    # The latch PMOS stays at 0.25 um or longer, because the kit's PMOS
    # threshold falls from 0.77 V at 0.25 um to 0.49 V at 0.15 um, which
    # the square law does not follow: the point that the search chose at
    # 0.15 um read 820 ps at ss_hot on RC extraction against 430 ps by hand.
    variable grid [dict create \
        w_input   {1.68 1.84 2.0 2.2} \
        l_input   {0.25 0.35 0.5 0.75} \
        w_latch_n {0.84 0.96 1.1} \
        l_latch_n {0.2 0.25 0.35 0.5} \
        w_latch_p {0.42 0.5} \
        l_latch_p {0.25 0.3 0.4 0.5} \
        w_tail    {0.42 0.5 0.55}]

    # Sizes that the search does not vary
    variable fixed [dict create \
        w_precharge 0.42 l_precharge 0.15 \
        w_pass 1.0 l_pass 0.15 \
        w_out_n 0.42 w_out_p 0.84 l_out 0.15 \
        l_tail 0.15]

    variable topologies {isolated single}
    variable evaluated {}
    variable order {w_input l_input w_latch_n l_latch_n w_latch_p l_latch_p
        w_precharge l_precharge w_pass l_pass w_out_n w_out_p l_out w_tail l_tail}
}

# ----------------------------------------------------------------------
# Device helpers, sizes in um and capacitances in F
# ----------------------------------------------------------------------

proc size::device {corner type length} {
    kit::device $corner $type [expr {max(0.15, min(1.0, $length))}]
}

# Gate capacitance of a device: channel and both overlaps
proc size::gate {corner type width length} {
    set device [device $corner $type $length]
    expr {[dict get $device cox] * $width * $length + 2.0 * [dict get $device cov] * $width}
}

# Drain capacitance of one contact column of a turned strip: junction
# area and the two side walls, and the overlap to its gate
proc size::drain {corner type width length {columns 1}} {
    variable column
    set device [device $corner $type $length]
    expr {$columns * ([dict get $device cj] * $width * $column
        + [dict get $device cjsw] * 2.0 * $column)
        + [dict get $device cov] * $width}
}

# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------

# Stack height of the turned strips, for the scaling of the wiring: the
# gate lengths along the slice and what does not change with them
proc size::stack_gates {sizes} {
    dict with sizes {
        expr {$l_precharge + 2 * $l_latch_p + 2 * $l_out + $l_out
            + 4 * $l_latch_n + 6 * $l_input + 2 * $l_tail + 2 * $l_pass}
    }
}

# Wiring capacitance of a net at a size point, scaled from the drawn
# block by the stack height
proc size::wire {net sizes} {
    set drawn [wiring::drawn]
    set height [wiring::height]
    set fixed [expr {$height - [stack_gates $drawn]}]
    set scale [expr {($fixed + [stack_gates $sizes]) / $height}]
    expr {[wiring::cap $net] * $scale}
}

# Wiring coupling between two nets, scaled the same way
proc size::wire_coupling {first second sizes} {
    set drawn [wiring::drawn]
    set height [wiring::height]
    set fixed [expr {$height - [stack_gates $drawn]}]
    set scale [expr {($fixed + [stack_gates $sizes]) / $height}]
    expr {[wiring::coupling $first $second] * $scale}
}

# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

# Current of one side through the input device and the tail at SAE high:
# the tail in triode below the input pair in saturation, solved by
# bisection, with the input gates at the given voltage
proc size::stack_current {corner vdd gate sizes {tail_fingers 4}} {
    dict with sizes {}
    set n_tail [device $corner nfet_01v8 $l_tail]
    set n_in [device $corner nfet_01v8 $l_input]
    set k_tail [expr {[dict get $n_tail kprime] * $tail_fingers * $w_tail / $l_tail}]
    set k_in [expr {[dict get $n_in kprime] * $w_input / $l_input}]
    set vt_tail [dict get $n_tail vth]
    set vt_in [dict get $n_in vth]
    set overdrive [expr {$vdd - $vt_tail}]
    if {$overdrive <= 0 || $gate - $vt_in <= 0} {
        return 0.0
    }
    set low 0.0
    set high [expr {$gate - $vt_in}]
    for {set step 0} {$step < 60} {incr step} {
        set node [expr {($low + $high) / 2.0}]
        set through_tail [expr {$k_tail * (min($node, $overdrive) * $overdrive
            - pow(min($node, $overdrive), 2) / 2.0)}]
        set through_inputs [expr {$k_in * pow(max(0.0, $gate - $node - $vt_in), 2)}]
        if {$through_tail > $through_inputs} {
            set high $node
        } else {
            set low $node
        }
    }
    expr {$k_in / 2.0 * pow(max(0.0, $gate - $low - $vt_in), 2)}
}

# Source voltage of an NMOS whose gate and drain sit at the supply, with
# the body effect: V = VDD - (V_t0 + gamma (sqrt(2 phi + V) - sqrt(2 phi)))
proc size::follower {vdd vth} {
    variable gamma
    variable two_phi
    set low 0.0
    set high $vdd
    for {set step 0} {$step < 60} {incr step} {
        set node [expr {($low + $high) / 2.0}]
        set threshold [expr {$vth + $gamma * (sqrt($two_phi + $node) - sqrt($two_phi))}]
        if {$node > $vdd - $threshold} {
            set high $node
        } else {
            set low $node
        }
    }
    return $low
}

# Hand figures of one size point at one corner and supply.  Options:
# -wiring 0 leaves the wiring out, -tail N keeps N of the four fingers.
proc size::evaluate {topology sizes corner vdd args} {
    set options [dict merge {-wiring 1 -tail 4} $args]
    set with_wiring [dict get $options -wiring]
    dict with sizes {}
    set spec $::size::spec
    set cload [dict get $spec cload]
    set cbl [dict get $spec cbl]
    set dvin [dict get $spec dvin]
    set edge [expr {[dict get $spec sae_rise] / 0.8}]

    set n_in [device $corner nfet_01v8 $l_input]
    set n_ln [device $corner nfet_01v8 $l_latch_n]
    set p_lp [device $corner pfet_01v8 $l_latch_p]
    set p_out [device $corner pfet_01v8 $l_out]
    set p_pre [device $corner pfet_01v8 $l_precharge]
    set p_pass [device $corner pfet_01v8 $l_pass]
    set vtn [dict get $n_ln vth]
    set vtp [dict get $p_lp vth]

    # Node capacitances of one side, and of the tail node shared
    set c_q [expr {[drain $corner nfet_01v8 $w_latch_n $l_latch_n]
        + [gate $corner nfet_01v8 $w_latch_n $l_latch_n]
        + [drain $corner pfet_01v8 $w_latch_p $l_latch_p]
        + [gate $corner pfet_01v8 $w_latch_p $l_latch_p]
        + [drain $corner pfet_01v8 $w_precharge $l_precharge]
        + [gate $corner nfet_01v8 $w_out_n $l_out]
        + [gate $corner pfet_01v8 $w_out_p $l_out]
        + [drain $corner nfet_01v8 [expr {$w_latch_n / 2.0}] $l_latch_n]
        + [drain $corner pfet_01v8 $w_latch_p $l_latch_p]}]
    set c_x [expr {[drain $corner nfet_01v8 [expr {$w_input / 4.0}] $l_input 2]
        + [drain $corner nfet_01v8 $w_latch_n $l_latch_n]
        + [drain $corner nfet_01v8 [expr {$w_latch_n / 2.0}] $l_latch_n]}]
    set c_out [expr {$cload + [drain $corner nfet_01v8 $w_out_n $l_out]
        + [drain $corner pfet_01v8 [expr {$w_out_p / 2.0}] $l_out]}]
    set c_tail [expr {[drain $corner nfet_01v8 [expr {$w_input / 4.0}] $l_input 3]
        + [drain $corner nfet_01v8 $w_tail $l_tail 2]}]
    set c_channel [expr {[dict get $n_in cox] * $w_input * $l_input * 2.0 / 3.0
        + [dict get $n_in cov] * $w_input}]
    set c_g [expr {[gate $corner nfet_01v8 $w_input $l_input]
        + [drain $corner pfet_01v8 [expr {$w_pass / 2.0}] $l_pass]}]
    set c_qq 0.0
    set c_xx 0.0
    if {$with_wiring} {
        set c_q    [expr {$c_q + 1e-15 * [wire q $sizes]}]
        set c_x    [expr {$c_x + 1e-15 * [wire x1 $sizes]}]
        set c_out  [expr {$c_out + 1e-15 * [wire dout $sizes]}]
        set c_tail [expr {$c_tail + 1e-15 * [wire tail $sizes]}]
        set c_g    [expr {$c_g + 1e-15 * [wire g1 $sizes]}]
        set c_qq   [expr {1e-15 * [wire_coupling q qb $sizes]}]
        set c_xx   [expr {1e-15 * [wire_coupling x1 x2 $sizes]}]
    }

    # Precharge levels: x and the tail sit a body-affected threshold
    # under the supply
    set x_start [follower $vdd $vtn]

    # The isolated input gates float and follow their sources down as the
    # tail falls; on the bitlines they stay at the supply
    set gate_level $vdd
    if {$topology eq "isolated"} {
        set gate_level [expr {$vdd - $c_channel / $c_g * $x_start}]
    }
    set tail_fingers [dict get $options -tail]
    set current [stack_current $corner $vdd $gate_level $sizes $tail_fingers]
    if {$current <= 0} {
        error "no current flows at $corner and $vdd V"
    }

    # SAE 50% to the precharge turning off
    set t_sae [expr {max(0.0, 0.5 - [dict get $p_pre vth] / $vdd) * $edge}]

    # x and the tail fall before the latch nodes move
    set t_x [eq::integration [expr {$c_x + $c_tail / 2.0}] [expr {$x_start / 2.0}] $current]

    # Both latch nodes fall together until the losing side's PMOS turns
    # on, so the winning side's latch NMOS, whose gate is the losing node,
    # ends the fall at the current it passes a PMOS threshold under the
    # supply.  The fall runs at the geometric mean of the input current at
    # its start and that current.
    set hold [eq::saturation_current [dict get $n_ln kprime] $w_latch_n $l_latch_n \
        [expr {$vdd - $vtp - $vtn}]]
    set falling [expr {sqrt($current * max($hold, 1e-3 * $current))}]

    # The falling latch node reaches the output PMOS threshold, then the
    # output rises as the PMOS current grows with the square of time:
    # C_out VDD / 2 = k'/2 W/L S^2 T^3 / 3 for a node falling at S
    set t_on [eq::integration $c_q [dict get $p_out vth] $falling]
    set slope [expr {$falling / $c_q}]
    set t_out [expr {pow(3.0 * $c_out * $vdd / ([dict get $p_out kprime] * $w_out_p / $l_out
        * $slope * $slope), 1.0 / 3.0)}]

    # Wire resistance, as the share of the delay that it cost the drawn
    # block on RC extraction
    set t_wire 0.0
    if {$with_wiring} {
        set t_wire [expr {$::size::wire_resistance * ($t_sae + $t_x + $t_on + $t_out)}]
    }
    set delay [expr {$t_sae + $t_x + $t_on + $t_out + $t_wire}]

    # Input gain into the latch nodes over the integration, on the
    # differential capacitance, which counts each pair coupling twice
    set t_int [expr {$t_x + $t_on}]
    set gm_in [eq::transconductance [dict get $n_in kprime] $w_input $l_input $current]
    set c_diff [expr {$c_q + 2.0 * $c_qq + $c_x + 2.0 * $c_xx}]
    set gain [expr {$gm_in * $t_int / $c_diff}]

    # Regeneration of the cross-coupled pair from that start to half the
    # supply
    set gm_ln [eq::transconductance [dict get $n_ln kprime] $w_latch_n $l_latch_n $current]
    set gm_lp [eq::transconductance [dict get $p_lp kprime] $w_latch_p $l_latch_p $current]
    set t_regen [eq::regeneration [expr {$c_q + 2.0 * $c_qq}] [expr {$gm_ln + $gm_lp}] \
        [expr {$vdd / 2.0}] [expr {max(1e-6, $gain * $dvin)}]]

    # Energy by charge balance: one latch node and one x node fall to
    # ground, the other side dips by a threshold, the tail node and one
    # output swing
    set energy [eq::energy $vdd [list \
        [list $c_q $vdd] [list [expr {$c_q + 2.0 * $c_qq}] $vtp] \
        [list $c_x $x_start] [list $c_x $x_start] \
        [list $c_tail $x_start] [list $c_out $vdd]]]

    # Offset, the latch pairs referred to the input by the integration gain
    set avt_in [expr {1e-3 * [kit::avt nfet_01v8 $w_input $l_input]}]
    set avt_ln [expr {1e-3 * [kit::avt nfet_01v8 $w_latch_n $l_latch_n]}]
    set avt_lp [expr {1e-3 * [kit::avt pfet_01v8 $w_latch_p $l_latch_p]}]
    set share [expr {$gm_ln + $gm_lp}]
    set offset [eq::offset [list \
        [list 1.0 $avt_in $w_input $l_input] \
        [list [expr {$gm_ln / $share / $gain}] $avt_ln $w_latch_n $l_latch_n] \
        [list [expr {$gm_lp / $share / $gain}] $avt_lp $w_latch_p $l_latch_p]]]

    # Kickback on the bitline: through the pass device as it turns off,
    # or the channel charge of the input pair on the line
    if {$topology eq "isolated"} {
        set channel [expr {[dict get $p_pass cox] * $w_pass * $l_pass
            * max(0.0, $vdd - [dict get $p_pass vth]) / 2.0}]
        set overlap [expr {[dict get $p_pass cov] * $w_pass * $vdd}]
        set kickback [expr {($channel + $overlap) / $cbl}]
    } else {
        set kickback [eq::kickback [dict get $n_in cox] $w_input $l_input $vdd [dict get $n_in vth] \
            [dict get $n_in cov] $x_start $x_start $cbl [gate $corner nfet_01v8 $w_input $l_input]]
    }

    dict create delay_ps [expr {$delay * 1e12}] energy_fj [expr {$energy * 1e15}] \
        offset_mv [expr {$offset * 1e3}] kickback_mv [expr {$kickback * 1e3}] \
        t_sae_ps [expr {$t_sae * 1e12}] t_x_ps [expr {$t_x * 1e12}] \
        t_on_ps [expr {$t_on * 1e12}] t_out_ps [expr {$t_out * 1e12}] \
        t_wire_ps [expr {$t_wire * 1e12}] t_regen_ps [expr {$t_regen * 1e12}] \
        c_q_ff [expr {$c_q * 1e15}] c_x_ff [expr {$c_x * 1e15}] gain $gain \
        gate_v $gate_level x_v $x_start current_ua [expr {$current * 1e6}] \
        falling_ua [expr {$falling * 1e6}]
}

# Hand figures of one point for every binding row and the extra prints
proc size::figures {topology sizes {wiring 1}} {
    variable limits
    set corners [dict get $limits corners]
    set tt [dict get $corners tt]
    set ss [dict get $corners ss_hot]
    set at_tt [evaluate $topology $sizes tt [dict get $tt vdd] -wiring $wiring]
    set at_ss [evaluate $topology $sizes ss_hot [dict get $ss vdd] -wiring $wiring]
    set low [evaluate $topology $sizes tt 1.2 -wiring $wiring]
    set quarter [evaluate $topology $sizes ss_hot [dict get $ss vdd] -wiring $wiring -tail 1]
    dict create \
        offset_sigma [dict get $at_tt offset_mv] \
        delay_tt     [dict get $at_tt delay_ps] \
        delay_ss     [dict get $at_ss delay_ps] \
        energy_tt    [dict get $at_tt energy_fj] \
        kickback     [expr {max([dict get $at_tt kickback_mv], [dict get $at_ss kickback_mv])}] \
        regen_1v2    [dict get $low t_regen_ps] \
        integration_1v2 [expr {[dict get $low t_x_ps] + [dict get $low t_on_ps]}] \
        delay_1v2    [dict get $low delay_ps] \
        delay_ss_quarter_tail [dict get $quarter delay_ps] \
        pass_40      [pass_chance [dict get $at_tt offset_mv] [limit offset_sigma]]
}

proc size::limit {row} {
    variable limits
    set rows [dict get $limits rows]
    if {![dict exists $rows $row max]} {
        error "the limits give no maximum for row $row"
    }
    dict get $rows $row max
}

# Chance that the sigma of 40 samples of a normal offset with sigma s
# lies at or under the limit: the sample variance is s^2 chi2(39) / 39
proc size::pass_chance {sigma limit {samples 40}} {
    eq::positive sigma $sigma
    set freedom [expr {$samples - 1}]
    set x [expr {$freedom * pow($limit / $sigma, 2)}]
    gamma_p [expr {$freedom / 2.0}] [expr {$x / 2.0}]
}

# Regularized lower incomplete gamma function P(a, x), by its series
# below a + 1 and its continued fraction above (Numerical Recipes, 6.2)
proc size::gamma_p {a x} {
    if {$x <= 0} {
        return 0.0
    }
    set log_gamma [log_gamma $a]
    if {$x < $a + 1.0} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set n 1} {$n < 1000} {incr n} {
            set term [expr {$term * $x / ($a + $n)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-14} {
                break
            }
        }
        return [expr {$sum * exp(-$x + $a * log($x) - $log_gamma)}]
    }
    set b [expr {$x + 1.0 - $a}]
    set c 1e300
    set d [expr {1.0 / $b}]
    set h $d
    for {set i 1} {$i < 1000} {incr i} {
        set an [expr {-$i * ($i - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < 1e-300} {set d 1e-300}
        set c [expr {$b + $an / $c}]
        if {abs($c) < 1e-300} {set c 1e-300}
        set d [expr {1.0 / $d}]
        set delta [expr {$d * $c}]
        set h [expr {$h * $delta}]
        if {abs($delta - 1.0) < 1e-14} {
            break
        }
    }
    expr {1.0 - exp(-$x + $a * log($x) - $log_gamma) * $h}
}

# Lanczos approximation of ln Gamma (Numerical Recipes, 6.1)
proc size::log_gamma {x} {
    set coefficients {76.18009172947146 -86.50532032941677 24.01409824083091
        -1.231739572450155 0.1208650973866179e-2 -0.5395239384953e-5}
    set y $x
    set tmp [expr {$x + 5.5}]
    set tmp [expr {$tmp - ($x + 0.5) * log($tmp)}]
    set series 1.000000000190015
    foreach coefficient $coefficients {
        set y [expr {$y + 1.0}]
        set series [expr {$series + $coefficient / $y}]
    }
    expr {-$tmp + log(2.5066282746310005 * $series / $x)}
}

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

# Targets of the binding rows: the limits with margin, and the offset
# target in place of the offset limit
proc size::targets {} {
    variable binding
    variable margin
    variable offset_share
    set targets [dict create]
    foreach row $binding {
        if {$row eq "offset_sigma"} {
            dict set targets $row [expr {[limit $row] * $offset_share}]
        } else {
            dict set targets $row [expr {[limit $row] * $margin}]
        }
    }
    return $targets
}

# Worst ratio of a figure to its target, and the rows past their target
proc size::judge {figures targets} {
    set worst 0.0
    set missed {}
    dict for {row target} $targets {
        set ratio [expr {double([dict get $figures $row]) / $target}]
        set worst [expr {max($worst, $ratio)}]
        if {$ratio > 1.0} {
            lappend missed $row
        }
    }
    list $worst $missed
}

proc size::points {} {
    variable grid
    variable fixed
    set points [list $fixed]
    dict for {name values} $grid {
        set next {}
        foreach point $points {
            foreach value $values {
                lappend next [dict replace $point $name $value]
            }
        }
        set points $next
    }
    return $points
}

# Best point of one topology: the least energy among the points that
# meet every target, else the point whose worst ratio is least.  Ties
# go to the first point of the grid.
proc size::search {topology targets} {
    variable evaluated
    set best {}
    set best_met {}
    set evaluated {}
    foreach sizes [points] {
        set figures [figures $topology $sizes]
        lassign [judge $figures $targets] worst missed
        set entry [dict create sizes $sizes figures $figures worst $worst missed $missed]
        lappend evaluated $entry
        if {[llength $missed] == 0} {
            if {$best_met eq "" || [dict get $figures energy_tt]
                    < [dict get $best_met figures energy_tt]} {
                set best_met $entry
            }
        } elseif {$best eq "" || $worst < [dict get $best worst]} {
            set best $entry
        }
    }
    if {$best_met ne ""} {
        return $best_met
    }
    return $best
}

# ----------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------

proc size::write_sizes {path topology sizes header} {
    variable order
    file mkdir [file dirname $path]
    set channel [open $path w]
    set rule "# [string repeat - 70]"
    puts $channel $rule
    puts $channel "# [lindex $header 0]"
    puts $channel $rule
    foreach line [lrange $header 1 end] {
        puts $channel [string trimright "# $line"]
    }
    puts $channel ""
    puts $channel [format "set %-13s %s" topology [expr {$topology eq "single" ? "single" : "isolated"}]]
    puts $channel ""
    foreach name $order {
        puts $channel [format "set %-13s %s" $name [format %g [dict get $sizes $name]]]
    }
    close $channel
}

proc size::print_point {label topology entry} {
    set figures [dict get $entry figures]
    puts [format "%-10s %-9s %8.2f %8.1f %8.1f %8.1f %8.1f  %s" $label $topology \
        [dict get $figures offset_sigma] [dict get $figures delay_tt] \
        [dict get $figures delay_ss] [dict get $figures energy_tt] \
        [dict get $figures kickback] \
        [expr {[llength [dict get $entry missed]] ? "misses [join [dict get $entry missed] {, }]" : "meets every target"}]]
}

# Offset and energy front of the points last searched: each point that
# no other point beats on both, from the least offset up
proc size::front {} {
    variable evaluated
    set sorted [lsort -real -command {apply {{a b} {
        set first [expr {[dict get $a figures offset_sigma] - [dict get $b figures offset_sigma]}]
        if {$first != 0} {
            return [expr {$first < 0 ? -1 : 1}]
        }
        set second [expr {[dict get $a figures energy_tt] - [dict get $b figures energy_tt]}]
        expr {$second < 0 ? -1 : ($second > 0 ? 1 : 0)}
    }}} $evaluated]
    set front {}
    set least_energy 1e300
    foreach entry $sorted {
        set energy [dict get $entry figures energy_tt]
        if {$energy < $least_energy} {
            lappend front $entry
            set least_energy $energy
        }
    }
    return $front
}

# Up to count points of a front, spread along it
proc size::spread {front count} {
    set length [llength $front]
    if {$length <= $count} {
        return $front
    }
    set picked {}
    for {set i 0} {$i < $count} {incr i} {
        lappend picked [lindex $front [expr {round($i * ($length - 1) / double($count - 1))}]]
    }
    return $picked
}

proc size::print_sizes {sizes} {
    variable order
    puts [join [lmap name $order {format "%s=%g" $name [dict get $sizes $name]}] " "]
}

# Sizes of a sizes file, read in a safe interpreter
proc size::read_sizes {path} {
    variable order
    if {![file isfile $path]} {
        error "no sizes file $path"
    }
    set reader [interp create -safe]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "$path: $message"
    }
    set sizes [dict create]
    foreach name $order {
        if {![$reader eval [list info exists $name]]} {
            interp delete $reader
            error "$path: $name is not set"
        }
        set value [$reader eval [list set $name]]
        if {![string is double -strict $value] || $value <= 0} {
            interp delete $reader
            error "$path: $name = \"$value\" is not a positive number"
        }
        dict set sizes $name $value
    }
    set topology isolated
    if {[$reader eval {info exists topology}]} {
        set topology [$reader eval {set topology}]
    }
    interp delete $reader
    list $topology $sizes
}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

proc size::main {arguments} {
    variable spec
    variable limits
    variable topologies
    set options [dict create -limits signoff/sense_amp.limits.toml -kit char \
        -wiring char/wiring.tcl -sizes design/sa_latch/sa_latch.sizes.tcl \
        -best build/sizing/best.sizes.tcl -hand build/sizing/hand.tcl]
    if {[llength $arguments] % 2 != 1} {
        puts stderr "usage: elmsense size SPEC ?-limits F? ?-kit DIR? ?-wiring F? ?-sizes F? ?-best F? ?-hand F?"
        return 2
    }
    set spec_path [lindex $arguments 0]
    foreach {key value} [lrange $arguments 1 end] {
        if {![dict exists $options $key]} {
            puts stderr "elmsense size: unknown option $key"
            return 2
        }
        dict set options $key $value
    }
    if {[catch {
        set spec [inputs::params $spec_path]
        foreach name {cbl cload dvin sae_rise tsae} {
            if {![dict exists $spec $name]} {
                error "$spec_path sets no $name"
            }
        }
        set limits [inputs::limits [dict get $options -limits]]
        kit::load [dict get $options -kit]
        wiring::load [dict get $options -wiring]
        lassign [read_sizes [dict get $options -sizes]] drawn_topology drawn
    } message]} {
        puts stderr "elmsense size: $message"
        return 2
    }

    set targets [targets]
    puts "Targets: [join [lmap {row target} $targets {format {%s %.4g} $row $target}] {, }]"
    puts ""
    puts [format "%-10s %-9s %8s %8s %8s %8s %8s" point topology "offset" "tt" "ss_hot" energy kickback]
    puts [format "%-10s %-9s %8s %8s %8s %8s %8s" "" "" mV ps ps fJ mV]

    # Hand figures of the drawn block, with and without its wiring
    set drawn_figures [figures $drawn_topology $drawn]
    set drawn_bare [figures $drawn_topology $drawn 0]
    lassign [judge $drawn_figures $targets] worst missed
    print_point drawn $drawn_topology [dict create figures $drawn_figures missed $missed]
    print_point "no wiring" $drawn_topology [dict create figures $drawn_bare missed [lindex [judge $drawn_bare $targets] 1]]

    # Best point of each topology, after its offset and energy front
    set chosen {}
    foreach topology $topologies {
        if {[catch {search $topology $targets} entry]} {
            puts stderr "elmsense size: $entry"
            return 2
        }
        dict set entry topology $topology
        foreach point [spread [front] 5] {
            print_point front $topology $point
        }
        print_point best $topology $entry
        if {$chosen eq ""
                || ([llength [dict get $entry missed]] == 0
                    && ([llength [dict get $chosen missed]] > 0
                        || [dict get $entry figures energy_tt] < [dict get $chosen figures energy_tt]))
                || ([llength [dict get $chosen missed]] > 0 && [llength [dict get $entry missed]] > 0
                    && [dict get $entry worst] < [dict get $chosen worst])} {
            set chosen $entry
        }
    }

    set figures [dict get $chosen figures]
    set topology [dict get $chosen topology]
    puts ""
    puts "Chosen: $topology"
    print_sizes [dict get $chosen sizes]
    set window [expr {[dict get $spec tsae] * 1e12}]
    puts [format "Hand regeneration at 1.2 V, tt: %.1f ps after %.1f ps of integration; sense %.1f ps, %s the %.0f ps SAE window" \
        [dict get $figures regen_1v2] [dict get $figures integration_1v2] [dict get $figures delay_1v2] \
        [expr {[dict get $figures delay_1v2] > $window ? "past" : "inside"}] $window]
    puts [format "Hand ss_hot delay with a quarter tail: %.1f ps" [dict get $figures delay_ss_quarter_tail]]
    puts [format "Chance that 40 samples pass the offset limit: %.2f" [dict get $figures pass_40]]

    # Hand figures of the drawn block for elmsense compare
    file mkdir [file dirname [dict get $options -hand]]
    set channel [open [dict get $options -hand] w]
    puts $channel "# Hand figures of the drawn block, written by elmsense size"
    foreach row {delay_tt delay_ss offset_sigma} {
        puts $channel [format "set hand(%s) %.4g" $row [dict get $drawn_figures $row]]
    }
    close $channel

    set header [list \
        "sa_latch.sizes.tcl    Device sizes of the latch sense amplifier" \
        "Generated by sizing/elmsense size from [file tail $spec_path] and" \
        "[file tail [dict get $options -limits]]; do not edit.  Topology $topology."]
    if {[llength [dict get $chosen missed]] == 0} {
        write_sizes [dict get $options -sizes] $topology [dict get $chosen sizes] $header
        puts "Wrote [dict get $options -sizes]"
        return 0
    }
    set rows [lmap row [dict get $chosen missed] {
        format "%s %.4g against %.4g" $row [dict get $figures $row] [dict get $targets $row]
    }]
    lappend header "" "No point meets every target.  Best figures of the rows missed:"
    foreach row $rows {
        lappend header "  $row"
    }
    write_sizes [dict get $options -best] $topology [dict get $chosen sizes] $header
    puts "No point meets every target; kept [dict get $options -sizes]"
    puts "Missed: [join $rows {; }]"
    puts "Wrote the best point to [dict get $options -best]"
    return 1
}
