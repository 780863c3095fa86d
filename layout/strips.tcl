# ----------------------------------------------------------------------
# strips.tcl    Painted device strips, channels and trunks
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. checks device_rules.tcl]

namespace eval st {
    variable grid         0.005

    # Diffusion columns and gates
    variable cut          0.17
    variable column       0.28
    variable column_end   0.285
    variable cut_end      0.06
    variable cut_side     0.10
    variable endcap       0.13
    variable poly_space   0.21
    variable pad_gap      0.235
    variable pad_poly_x   0.05
    variable pad_poly_y   0.08
    variable diff_space   0.27

    # Channels, stubs and trunks
    variable level_pitch  0.40
    variable contact_zone 0.02
    variable stub_half    0.115
    variable stub_over    0.145
    variable via_half_x   0.16
    variable via_half_y   0.13
    variable trunk_half   0.07
    variable pad_half     0.13

    # Taps, rings and well
    variable tap_width    0.29
    variable tap_space    0.27
    variable well_over    0.18

    # Mirror partners, and which of two crossing partners goes low next
    variable pairs      [dict create q qb qb q x1 x2 x2 x1 g1 g2 g2 g1 \
        dout doutb doutb dout bl blb blb bl]
    variable turns      [dict create {q qb} 0 {x1 x2} 0 {g1 g2} 0 {dout doutb} 0 {bl blb} 0]

    variable rows       [dict create]
    variable stack      {}
    variable trunks     [dict create]
    variable edge_ports {}
    variable wide       {}
    variable shields    [dict create]
    variable vias       [dict create]
    variable labels     [dict create]
    variable sizes_file {}
    variable channels   {}
}

# ----------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------

proc st::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc st::rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc st::sizes {path} {
    variable sizes_file
    set sizes_file $path
    uplevel #0 [list source $path]
}

proc st::is_supply {net} {
    expr {$net in {vss vdd}}
}

# Pad width of a gate, at least the poly around its contact
proc st::pad_width {length} {
    variable cut
    variable pad_poly_x
    expr {max($length, $cut + 2 * $pad_poly_x)}
}

# ----------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------

# A row holds islands of shared diffusion, each a list that alternates
# column nets and gates {net length}, and starts and ends on a column.
# Side is where the gate pads go; the contacts leave on the other side.
proc st::row {name type width side islands {bar 0}} {
    variable rows
    variable sizes_file
    foreach island $islands {
        if {[llength $island] % 2 == 0} {
            error "row $name: an island must start and end on a column"
        }
        foreach {net gate} [lrange $island 0 end-1] {
            lassign $gate gate_net length
            set problem [device_rules::problem sky130_fd_pr__${type}_01v8 L $length]
            if {$problem eq ""} {
                set problem [device_rules::problem sky130_fd_pr__${type}_01v8 W $width]
            }
            if {$problem ne ""} {
                error "$sizes_file: row $name: $problem"
            }
        }
    }
    dict set rows $name [dict create kind row type $type width $width \
        side $side islands $islands bar $bar]
}

proc st::bar {name tap} {
    variable rows
    dict set rows $name [dict create kind bar tap $tap]
}

proc st::stack {names} {
    variable stack
    set stack $names
}

# Trunk places of a net, then options: -wide draws it as wide as its
# via pads, which are long along it; -edge runs it to the top edge as a
# port
proc st::trunk {net args} {
    variable trunks
    variable wide
    variable edge_ports
    set places {}
    foreach word $args {
        switch -- $word {
            -wide   {lappend wide $net}
            -edge   {lappend edge_ports $net}
            default {lappend places $word}
        }
    }
    dict set trunks $net $places
}

# Supply trunks that shield one trunk from another, tied at the bars of
# their tap
proc st::shield {net args} {
    variable shields
    dict set shields $net $args
}

# ----------------------------------------------------------------------
# Row geometry, centred on x = 0
# ----------------------------------------------------------------------

# Column and gate places of a row: {kind net x0 x1 island index}
proc st::plan_row {name} {
    variable rows
    variable column
    variable column_end
    variable poly_space
    variable diff_space

    set row [dict get $rows $name]
    set bar [dict get $row bar]
    set pieces {}
    set islands [dict get $row islands]
    set x 0.0
    set island_index 0
    foreach island $islands {
        set count [llength $island]
        for {set i 0} {$i < $count} {incr i} {
            set item [lindex $island $i]
            if {$i % 2 == 1} {
                lassign $item net length
                lappend pieces [list gate $net $x [expr {$x + $length}] $island_index $i]
                set x [expr {$x + $length}]
                continue
            }
            if {$i == 0 || $i == $count - 1} {
                set width $column_end
            } else {
                # Widen a column between two narrow gates, so that their
                # pads keep the poly spacing
                set left  [lindex $island $i-1 1]
                set right [lindex $island $i+1 1]
                set width $column
                if {!$bar} {
                    set need [expr {$poly_space + ([pad_width $left] - $left) / 2.0 \
                        + ([pad_width $right] - $right) / 2.0}]
                    set width [expr {max($width, $need)}]
                }
            }
            lappend pieces [list column $item $x [expr {$x + $width}] $island_index $i]
            set x [expr {$x + $width}]
        }
        set x [expr {$x + $diff_space}]
        incr island_index
    }
    set total [expr {$x - $diff_space}]
    set shifted {}
    foreach piece $pieces {
        lassign $piece kind net x0 x1 island index
        lappend shifted [list $kind $net [snap [expr {$x0 - $total / 2.0}]] \
            [snap [expr {$x1 - $total / 2.0}]] $island $index]
    }
    dict set rows $name pieces $shifted
    dict set rows $name span [snap $total]
    return $shifted
}

# Centre of the contacts of a column piece
proc st::contact_x {piece islands} {
    variable cut_end
    variable cut
    lassign $piece kind net x0 x1 island index
    set count [llength [lindex $islands $island]]
    if {$index == 0} {
        return [snap [expr {$x0 + $cut_end + $cut / 2.0}]]
    }
    if {$index == $count - 1} {
        return [snap [expr {$x1 - $cut_end - $cut / 2.0}]]
    }
    return [snap [expr {($x0 + $x1) / 2.0}]]
}

# Is a column piece at the end of its island
proc st::is_end {piece islands} {
    lassign $piece kind net x0 x1 island index
    expr {$index == 0 || $index == [llength [lindex $islands $island]] - 1}
}

# ----------------------------------------------------------------------
# Exits and channel levels
# ----------------------------------------------------------------------

# Direction, +1 or -1, in which the contacts or gates of a row leave
proc st::direction {name which} {
    variable rows
    set up [expr {[dict get $rows $name side] eq "up"}]
    if {$which eq "gate"} {
        return [expr {$up ? 1 : -1}]
    }
    return [expr {$up ? -1 : 1}]
}

# Neighbour of a stack entry in a direction, or ""
proc st::neighbour {name direction} {
    variable stack
    set index [expr {[lsearch -exact $stack $name] + $direction}]
    if {$index < 0 || $index >= [llength $stack]} {
        return ""
    }
    return [lindex $stack $index]
}

proc st::supply_tap {net} {
    expr {$net eq "vss" ? "ptap" : "ntap"}
}

# Trunk places that a stub from x reaches: the nearest, or every one
# for an exit on the axis
proc st::targets {net x} {
    variable trunks
    if {![dict exists $trunks $net]} {
        error "net $net has no trunk"
    }
    set places [dict get $trunks $net]
    if {abs($x) < 0.01 || [llength $places] == 1} {
        return $places
    }
    set best [lindex $places 0]
    foreach place $places {
        if {abs($place - $x) < abs($best - $x)} {
            set best $place
        }
    }
    return [list $best]
}

# Exits of one row: {net x direction kind piece}
proc st::row_exits {name} {
    variable rows
    set row [dict get $rows $name]
    set islands [dict get $row islands]
    set pieces [dict get $row pieces]
    set out [direction $name contact]
    set toward [direction $name gate]
    set exits {}

    foreach piece $pieces {
        lassign $piece kind net x0 x1 island index
        if {$kind eq "column"} {
            set x [contact_x $piece $islands]
            if {[is_supply $net]} {
                if {[is_end $piece $islands]} {
                    continue
                }
                set beyond [neighbour $name $out]
                if {$beyond ne "" && [dict get $rows $beyond kind] eq "bar" \
                        && [dict get $rows $beyond tap] eq [supply_tap $net]} {
                    lappend exits [list $net $x $out bar $piece]
                } else {
                    lappend exits [list $net $x $out rail $piece]
                }
            } else {
                lappend exits [list $net $x $out stub $piece]
            }
        } elseif {[dict get $row bar]} {
            continue
        } elseif {![is_supply $net]} {
            lappend exits [list $net [snap [expr {($x0 + $x1) / 2.0}]] $toward stub $piece]
        } else {
            # A dummy gate is tied on li to the end column beside it, and
            # nowhere else
            set items [lindex $islands $island]
            if {!(($index == 1 && [lindex $items 0] eq $net)
                    || ($index == [llength $items] - 2 && [lindex $items end] eq $net))} {
                error "row $name: a gate on $net must stand beside an end column on $net"
            }
        }
    }
    if {[dict get $row bar]} {
        set net [lindex [lindex $islands 0] 1 0]
        lappend exits [list $net 0.000 $toward stub {}]
    }
    return $exits
}

# Horizontal reach of an exit in its channel
proc st::reach {exit} {
    variable stub_over
    variable via_half_x
    lassign $exit net x direction kind
    if {$kind eq "rail"} {
        return {-1e6 1e6}
    }
    set low  [expr {$x - $stub_over}]
    set high [expr {$x + $stub_over}]
    if {$kind eq "stub"} {
        foreach place [targets $net $x] {
            set low  [expr {min($low, $place - $via_half_x)}]
            set high [expr {max($high, $place + $via_half_x)}]
        }
    }
    list [expr {$low - 0.07}] [expr {$high + 0.07}]
}

proc st::partner {net} {
    variable pairs
    if {[dict exists $pairs $net]} {
        return [dict get $pairs $net]
    }
    return ""
}

# Index of the mirror image of exit index among exits, the exit of the
# partner net at -x, or -1
proc st::mirror {exits index} {
    lassign [lindex $exits $index] net x
    set other [partner $net]
    if {$other eq ""} {
        return -1
    }
    set found 0
    foreach exit $exits {
        if {[lindex $exit 0] eq $other && abs([lindex $exit 1] + $x) < 0.01} {
            return $found
        }
        incr found
    }
    return -1
}

# Whether a net is the first of its pair, in name order
proc st::first_of_pair {net} {
    expr {[partner $net] ne "" && $net eq [lindex [lsort [list $net [partner $net]]] 0]}
}

# Levels of the exits of one half channel, counted from the row
proc st::assign_levels {exits} {
    variable turns

    # Longest stubs first; of two mirror stubs that cross, the one that
    # took the lower level last time takes the upper one this time
    set order {}
    set index 0
    foreach exit $exits {
        lassign $exit net x
        lassign [reach $exit] low high
        set turn 0
        if {[partner $net] ne ""} {
            set key [lsort [list $net [partner $net]]]
            set turn [expr {($net eq [lindex $key 1]) ^ [dict get $turns $key]}]
        }
        lappend order [list $index [snap [expr {$high - $low}]] [snap [expr {abs($x)}]] $turn]
        incr index
    }
    set order [lsort -integer -index 3 $order]
    set order [lsort -real -index 2 $order]
    set order [lsort -real -decreasing -index 1 $order]

    set taken {}
    set levels [lrepeat [llength $exits] -1]

    # Mirror stubs of a pair that cross take nested levels, the longest
    # outermost, so that each net of a pair has the mirror image of the
    # other's neighbours
    set crossing {}
    for {set i 0} {$i < [llength $exits]} {incr i} {
        lassign [lindex $exits $i] net x direction kind
        set j [mirror $exits $i]
        if {$kind ne "stub" || ![first_of_pair $net] || $j < 0 || [lindex $exits $j 3] ne "stub"} {
            continue
        }
        lassign [reach [lindex $exits $i]] low high
        lassign [reach [lindex $exits $j]] other_low other_high
        if {$low < $other_high && $other_low < $high} {
            lappend crossing [list $i $j [snap [expr {$high - $low}]]]
        }
    }
    set crossing [lsort -real -decreasing -index 2 $crossing]
    set count [llength $crossing]
    set rank 0
    foreach cross $crossing {
        lassign $cross i j
        set key [lsort [list [lindex $exits $i 0] [lindex $exits $j 0]]]
        if {[dict get $turns $key]} {
            lassign [list $i $j] j i
        }
        foreach index [list $i $j] level [list $rank [expr {2 * $count - 1 - $rank}]] {
            lset levels $index $level
            lassign [reach [lindex $exits $index]] low high
            lappend taken [list $level [lindex $exits $index 0] $low $high]
        }
        incr rank
    }

    foreach entry $order {
        set index [lindex $entry 0]
        set exit [lindex $exits $index]
        if {[lindex $exit 3] eq "bar" || [lindex $levels $index] >= 0} {
            continue
        }
        lassign [reach $exit] low high
        set net [lindex $exit 0]
        for {set level 0} {1} {incr level} {
            set free 1
            foreach used $taken {
                lassign $used used_level used_net used_low used_high
                if {$used_level == $level && $used_net ne $net
                        && $low < $used_high && $used_low < $high} {
                    set free 0
                    break
                }
            }
            if {$free} {
                break
            }
        }
        lset levels $index $level
        lappend taken [list $level $net $low $high]
    }

    # Turn the pairs whose mirror stubs took different levels
    for {set i 0} {$i < [llength $exits]} {incr i} {
        set net [lindex $exits $i 0]
        set j [mirror $exits $i]
        if {[first_of_pair $net] && $j >= 0 && [lindex $levels $i] != [lindex $levels $j]} {
            set key [lsort [list $net [partner $net]]]
            dict set turns $key [expr {1 - [dict get $turns $key]}]
        }
    }
    return $levels
}

# Whether a half channel whose mirror stubs cross faces stubs of other
# nets in the other half
proc st::needs_gap {exits levels others} {
    set crossing {}
    for {set i 0} {$i < [llength $exits]} {incr i} {
        set j [mirror $exits $i]
        if {$j >= 0 && [lindex $levels $i] != [lindex $levels $j]} {
            lappend crossing [lindex $exits $i 0] [lindex $exits $j 0]
        }
    }
    if {[llength $crossing] == 0} {
        return 0
    }
    foreach other $others {
        lassign $other net x direction kind
        if {$kind ne "bar" && $net ni $crossing} {
            return 1
        }
    }
    return 0
}

# Level up to which the li of each exit runs: the farther of its own and
# that of its mirror stub, so that both nets of a pair carry equal li
proc st::li_levels {exits levels} {
    set result {}
    for {set i 0} {$i < [llength $exits]} {incr i} {
        set level [lindex $levels $i]
        set j [mirror $exits $i]
        if {$j >= 0} {
            set level [expr {max($level, [lindex $levels $j])}]
        }
        lappend result $level
    }
    return $result
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Height of the part of a channel next to one of its two neighbours
proc st::zone {name direction} {
    variable rows
    variable level_pitch
    variable pad_gap
    variable cut
    variable pad_poly_y
    variable contact_zone
    if {[dict get $rows $name kind] eq "bar"} {
        return 0.30
    }
    # The first level lies just past the pad centre, far enough for li
    # of the other half to clear the pad
    if {[direction $name gate] == $direction} {
        return [expr {$pad_gap + $cut / 2.0 + 0.02 - $level_pitch / 2.0}]
    }
    return $contact_zone
}

proc st::plan {} {
    variable pad_gap
    variable cut
    variable pad_poly_y
    variable poly_space
    variable rows
    variable stack
    variable channels
    variable level_pitch
    variable tap_width
    variable diff_space

    foreach name $stack {
        if {[dict get $rows $name kind] eq "row"} {
            plan_row $name
        }
    }

    # Exits and levels of each channel
    set channels {}
    for {set i 0} {$i < [llength $stack] - 1} {incr i} {
        set lower [lindex $stack $i]
        set upper [lindex $stack $i+1]
        set lower_exits {}
        set upper_exits {}
        if {[dict get $rows $lower kind] eq "row"} {
            foreach exit [row_exits $lower] {
                if {[lindex $exit 2] == 1} {
                    lappend lower_exits $exit
                }
            }
        }
        if {[dict get $rows $upper kind] eq "row"} {
            foreach exit [row_exits $upper] {
                if {[lindex $exit 2] == -1} {
                    lappend upper_exits $exit
                }
            }
        }

        # An upper exit over a lower one of the same net joins it on li
        set joins {}
        set kept {}
        foreach exit $upper_exits {
            lassign $exit net x
            set found -1
            set index 0
            foreach other $lower_exits {
                if {[lindex $other 0] eq $net && abs([lindex $other 1] - $x) < 0.01} {
                    set found $index
                }
                incr index
            }
            if {$found >= 0} {
                lappend joins [list $exit $found]
            } else {
                lappend kept $exit
            }
        }
        set upper_exits $kept

        set lower_levels [assign_levels $lower_exits]
        set upper_levels [assign_levels $upper_exits]
        set count_lower 0
        foreach level $lower_levels {
            set count_lower [expr {max($count_lower, $level + 1)}]
        }
        set count_upper 0
        foreach level $upper_levels {
            set count_upper [expr {max($count_upper, $level + 1)}]
        }
        set zone_lower [zone $lower 1]
        set zone_upper [zone $upper -1]
        # A free level keeps the crossing stubs of a pair from coupling
        # to the stubs of the other half, one net of the pair more than
        # the other
        set gap 0
        if {[needs_gap $lower_exits $lower_levels $upper_exits]
                || [needs_gap $upper_exits $upper_levels $lower_exits]} {
            set gap 1
        }
        set height [expr {$zone_lower + $zone_upper \
            + ($count_lower + $count_upper + $gap) * $level_pitch}]
        if {[dict get $rows $lower kind] eq "bar" && [dict get $rows $upper kind] eq "bar"} {
            set height 0.40
        }

        # Gate pads from both sides keep the poly spacing
        if {[dict get $rows $lower kind] eq "row" && [direction $lower gate] == 1
                && [dict get $rows $upper kind] eq "row" && [direction $upper gate] == -1} {
            set pad [expr {$pad_gap + $cut + $pad_poly_y}]
            set height [expr {max($height, 2 * $pad + $poly_space)}]
        }
        set height [snap [expr {max($height, $diff_space)}]]

        lappend channels [dict create lower $lower upper $upper \
            lower_exits $lower_exits upper_exits $upper_exits joins $joins \
            lower_levels $lower_levels upper_levels $upper_levels \
            lower_li [li_levels $lower_exits $lower_levels] \
            upper_li [li_levels $upper_exits $upper_levels] \
            zone_lower $zone_lower zone_upper $zone_upper height $height]
    }

    # Heights from the bottom
    set y 0.0
    for {set i 0} {$i < [llength $stack]} {incr i} {
        set name [lindex $stack $i]
        if {[dict get $rows $name kind] eq "bar"} {
            set size $tap_width
        } else {
            set size [dict get $rows $name width]
        }
        dict set rows $name y0 [snap $y]
        dict set rows $name y1 [snap [expr {$y + $size}]]

        set y [expr {$y + $size}]
        if {$i < [llength $channels]} {
            set y [expr {$y + [dict get [lindex $channels $i] height]}]
        }
    }
}

# Stack index range of each ring: {tap first last}, between two bars
proc st::rings {} {
    variable rows
    variable stack
    set result {}
    set open {}
    set index 0
    foreach name $stack {
        if {[dict get $rows $name kind] eq "bar"} {
            set tap [dict get $rows $name tap]
            if {$open ne "" && [lindex $open 0] eq $tap && $index > [lindex $open 1] + 1} {
                lappend result [list $tap [lindex $open 1] $index]
                set open {}
            } else {
                set open [list $tap $index]
            }
        }
        incr index
    }
    return $result
}

# Outer half width of the ring around stack entries first to last
proc st::ring_half {first last} {
    variable rows
    variable stack
    variable tap_space
    variable tap_width
    set span 0
    foreach name [lrange $stack $first $last] {
        if {[dict get $rows $name kind] eq "row"} {
            set span [expr {max($span, [dict get $rows $name span])}]
        }
    }
    snap [expr {$span / 2.0 + $tap_space + $tap_width}]
}

# Ring around a stack index, {tap half_width}
proc st::ring_at {index} {
    foreach ring [rings] {
        lassign $ring tap first last
        if {$index >= $first && $index <= $last} {
            return [list $tap [ring_half $first $last]]
        }
    }
    error "stack entry $index lies in no ring"
}

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

proc st::diff_layers {type} {
    if {$type eq "nfet"} {
        return {ndiff ndc}
    }
    return {pdiff pdc}
}

# Pad of a gate: {poly_y0 poly_y1 cut_y0 cut_y1}
proc st::pad_rows {name} {
    variable rows
    variable pad_gap
    variable cut
    variable pad_poly_y
    set row [dict get $rows $name]
    if {[dict get $row side] eq "up"} {
        set cut_y0 [expr {[dict get $row y1] + $pad_gap}]
        set cut_y1 [expr {$cut_y0 + $cut}]
    } else {
        set cut_y1 [expr {[dict get $row y0] - $pad_gap}]
        set cut_y0 [expr {$cut_y1 - $cut}]
    }
    list [expr {$cut_y0 - $pad_poly_y}] [expr {$cut_y1 + $pad_poly_y}] $cut_y0 $cut_y1
}

proc st::draw_row {name} {
    variable rows
    variable cut
    variable cut_side
    variable endcap
    variable tap_width
    variable pad_poly_y
    set row [dict get $rows $name]
    lassign [diff_layers [dict get $row type]] diff contact
    set y0 [dict get $row y0]
    set y1 [dict get $row y1]
    set islands [dict get $row islands]
    set pieces [dict get $row pieces]
    set up [expr {[dict get $row side] eq "up"}]
    lassign [pad_rows $name] pad_y0 pad_y1 cut_y0 cut_y1
    set half [expr {$cut / 2.0}]
    set index [lsearch -exact [set ::st::stack] $name]
    lassign [ring_at $index] tap ring

    # Diffusion of each island
    set first {}
    set last {}
    foreach piece $pieces {
        lassign $piece kind net x0 x1 island
        if {![dict exists $first $island]} {
            dict set first $island $x0
        }
        dict set last $island $x1
    }
    dict for {island x0} $first {
        rect $diff $x0 $y0 [dict get $last $island] $y1
    }

    # Gates and their pads
    set gate_x0 {}
    set gate_x1 {}
    foreach piece $pieces {
        lassign $piece kind net x0 x1 island
        if {$kind ne "gate"} {
            continue
        }
        if {$gate_x0 eq ""} {
            set gate_x0 $x0
        }
        set gate_x1 $x1
        if {$up} {
            rect poly $x0 [expr {$y0 - $endcap}] $x1 $pad_y0
        } else {
            rect poly $x0 $pad_y1 $x1 [expr {$y1 + $endcap}]
        }
        if {![dict get $row bar]} {
            set xc [expr {($x0 + $x1) / 2.0}]
            set width [pad_width [expr {$x1 - $x0}]]
            rect poly [expr {$xc - $width / 2.0}] $pad_y0 [expr {$xc + $width / 2.0}] $pad_y1
            rect pc [expr {$xc - $half}] $cut_y0 [expr {$xc + $half}] $cut_y1
            rect li [expr {$xc - $half}] $pad_y0 [expr {$xc + $half}] $pad_y1
        }
    }
    if {[dict get $row bar]} {
        rect poly $gate_x0 $pad_y0 $gate_x1 $pad_y1
        rect pc [expr {-$half}] $cut_y0 $half $cut_y1
        rect li [expr {-$half}] $pad_y0 $half $pad_y1
    }

    # Contacts, and the ties of end columns and dummy gates
    foreach piece $pieces {
        lassign $piece kind net x0 x1 island index
        if {$kind ne "column"} {
            continue
        }
        set x [contact_x $piece $islands]
        rect $contact [expr {$x - $half}] [expr {$y0 + $cut_side}] \
            [expr {$x + $half}] [expr {$y1 - $cut_side}]
        rect li [expr {$x - $half}] [expr {$y0 + $cut_side - 0.08}] \
            [expr {$x + $half}] [expr {$y1 - $cut_side + 0.08}]
        if {![is_supply $net] || ![is_end $piece $islands]} {
            continue
        }

        # Supply end: li out to the ring, and to a dummy gate beside it
        set inner [expr {$ring - $tap_width}]
        set li_y0 [expr {$y0 + $cut_side - 0.08}]
        set li_y1 [expr {$y1 - $cut_side + 0.08}]
        if {$x < 0} {
            rect li [expr {-$inner - 0.1}] $li_y0 [expr {$x + $half}] $li_y1
        } else {
            rect li [expr {$x - $half}] $li_y0 [expr {$inner + 0.1}] $li_y1
        }
        set island_items [lindex $islands $island]
        set gate_index [expr {$index == 0 ? 1 : $index - 1}]
        set gate [lindex $island_items $gate_index]
        if {[lindex $gate 0] eq $net && ![dict get $row bar]} {
            foreach other $pieces {
                lassign $other other_kind other_net gx0 gx1 other_island other_index
                if {$other_kind eq "gate" && $other_island == $island && $other_index == $gate_index} {
                    set gate_centre [expr {($gx0 + $gx1) / 2.0}]
                }
            }
            if {$up} {
                rect li [expr {$x - $half}] $li_y1 [expr {$x + $half}] $pad_y1
            } else {
                rect li [expr {$x - $half}] $pad_y0 [expr {$x + $half}] $li_y0
            }
            rect li [expr {min($x, $gate_centre) - $half}] $pad_y0 \
                [expr {max($x, $gate_centre) + $half}] $pad_y1
        }
    }
}

proc st::draw_bar {name half} {
    variable rows
    set row [dict get $rows $name]
    set y0 [dict get $row y0]
    set y1 [dict get $row y1]
    set tap [dict get $row tap]
    set plus [expr {$tap eq "ptap" ? "psd" : "nsd"}]
    set cut  [expr {$tap eq "ptap" ? "psc" : "nsc"}]
    foreach layer [list $plus li m1] {
        rect $layer -$half $y0 $half $y1
    }
    set middle [expr {($y0 + $y1) / 2.0}]
    foreach layer [list $cut mcon] {
        rect $layer [expr {-$half + 0.2}] [expr {$middle - 0.085}] \
            [expr {$half - 0.2}] [expr {$middle + 0.085}]
    }
}

proc st::draw_ring_sides {tap first last half} {
    variable rows
    variable stack
    variable tap_width
    variable well_over
    set plus [expr {$tap eq "ptap" ? "psd" : "nsd"}]
    set cut  [expr {$tap eq "ptap" ? "psc" : "nsc"}]
    set bottom [dict get $rows [lindex $stack $first] y1]
    set top    [dict get $rows [lindex $stack $last] y0]
    set inner [expr {$half - $tap_width}]
    set middle [expr {$half - $tap_width / 2.0}]
    # Sides carry li only, so that trunk pads may pass over them
    foreach sign {-1 1} {
        foreach layer [list $plus li] {
            rect $layer [expr {$sign * $inner}] [dict get $rows [lindex $stack $first] y0] \
                [expr {$sign * $half}] [dict get $rows [lindex $stack $last] y1]
        }
        rect $cut [expr {$sign * $middle - 0.085}] [expr {$bottom + 0.2}] \
            [expr {$sign * $middle + 0.085}] [expr {$top - 0.2}]
    }
    if {$tap eq "ntap"} {
        rect nwell [expr {-$half - $well_over}] \
            [expr {[dict get $rows [lindex $stack $first] y0] - $well_over}] \
            [expr {$half + $well_over}] \
            [expr {[dict get $rows [lindex $stack $last] y1] + $well_over}]
    }
}

# Where an exit leaves its row: the end of its li column or gate pad
proc st::exit_origin {name exit} {
    variable rows
    variable cut_side
    lassign $exit net x direction kind piece
    set row [dict get $rows $name]
    if {$piece eq "" || [lindex $piece 0] eq "gate"} {
        lassign [pad_rows $name] pad_y0 pad_y1
        return [expr {$direction > 0 ? $pad_y0 : $pad_y1}]
    }
    if {$direction > 0} {
        return [expr {[dict get $row y1] - $cut_side}]
    }
    return [expr {[dict get $row y0] + $cut_side}]
}

proc st::draw_stub {net x from level_y li_y kind ring} {
    variable wide
    variable pad_half
    variable cut
    variable stub_half
    variable stub_over
    variable via_half_x
    variable via_half_y
    variable vias
    set half [expr {$cut / 2.0}]
    rect li [expr {$x - $half}] $from [expr {$x + $half}] \
        [expr {$li_y + ($li_y > $from ? $half : -$half)}]
    rect mcon [expr {$x - $half}] [expr {$level_y - $half}] [expr {$x + $half}] [expr {$level_y + $half}]
    if {$kind eq "rail"} {
        rect m1 -$ring [expr {$level_y - $stub_half}] $ring [expr {$level_y + $stub_half}]
        foreach sign {-1 1} {
            set end [expr {$sign * ($ring - 0.145)}]
            rect mcon [expr {$end - $half}] [expr {$level_y - $half}] \
                [expr {$end + $half}] [expr {$level_y + $half}]
        }
        return
    }
    set low $x
    set high $x
    foreach place [targets $net $x] {
        set low [expr {min($low, $place)}]
        set high [expr {max($high, $place)}]
        set pad_x $via_half_x
        set pad_y $via_half_y
        if {$net in $wide} {
            set pad_x $via_half_y
            set pad_y $via_half_x
        }
        rect m1 [expr {$place - $pad_x}] [expr {$level_y - $pad_y}] \
            [expr {$place + $pad_x}] [expr {$level_y + $pad_y}]
        rect m2 [expr {$place - $pad_x}] [expr {$level_y - $pad_y}] \
            [expr {$place + $pad_x}] [expr {$level_y + $pad_y}]
        rect via1 [expr {$place - $via_half_y}] [expr {$level_y - $via_half_y}] \
            [expr {$place + $via_half_y}] [expr {$level_y + $via_half_y}]
        dict lappend vias "$net [snap $place]" $level_y
    }
    rect m1 [expr {$low - $stub_over}] [expr {$level_y - $stub_half}] \
        [expr {$high + $stub_over}] [expr {$level_y + $stub_half}]
}

proc st::draw_channel {index channel} {
    variable rows
    variable stack
    variable level_pitch
    variable cut
    set lower [dict get $channel lower]
    set upper [dict get $channel upper]
    set bottom [dict get $rows $lower y1]
    set top    [dict get $rows $upper y0]
    lassign [ring_at $index] tap ring
    set half [expr {$cut / 2.0}]

    set level_ys {}
    foreach exit [dict get $channel lower_exits] level [dict get $channel lower_levels] \
            li_level [dict get $channel lower_li] {
        lassign $exit net x direction kind
        set from [exit_origin $lower $exit]
        if {$kind eq "bar"} {
            rect li [expr {$x - $half}] $from [expr {$x + $half}] [expr {$top + 0.1}]
            lappend level_ys {}
            continue
        }
        set level_y [expr {$bottom + [dict get $channel zone_lower] + ($level + 0.5) * $level_pitch}]
        set li_y [expr {$bottom + [dict get $channel zone_lower] + ($li_level + 0.5) * $level_pitch}]
        lappend level_ys $level_y
        draw_stub $net $x $from $level_y $li_y $kind $ring
    }
    foreach exit [dict get $channel upper_exits] level [dict get $channel upper_levels] \
            li_level [dict get $channel upper_li] {
        lassign $exit net x direction kind
        set from [exit_origin $upper $exit]
        if {$kind eq "bar"} {
            rect li [expr {$x - $half}] [expr {$bottom - 0.1}] [expr {$x + $half}] $from
            continue
        }
        set level_y [expr {$top - [dict get $channel zone_upper] - ($level + 0.5) * $level_pitch}]
        set li_y [expr {$top - [dict get $channel zone_upper] - ($li_level + 0.5) * $level_pitch}]
        draw_stub $net $x $from $level_y $li_y $kind $ring
    }
    foreach join [dict get $channel joins] {
        lassign $join exit found
        lassign $exit net x
        set from [exit_origin $upper $exit]
        set level_y [lindex $level_ys $found]
        rect li [expr {$x - $half}] $level_y [expr {$x + $half}] $from
    }
}

proc st::draw_trunks {} {
    variable vias
    variable wide
    variable shields
    variable pad_half
    variable via_half_x
    variable trunk_half
    variable via_half_y
    variable edge_ports
    variable stack
    variable rows
    variable labels
    set top [dict get $rows [lindex $stack end] y1]
    dict for {key ys} $vias {
        lassign $key net x

        # Both trunks of a pair span the same height
        set mirror "[partner $net] [snap [expr {-$x}]]"
        if {[dict exists $vias $mirror]} {
            lappend ys {*}[dict get $vias $mirror]
        }
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $via_half_y - 0.03}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + $via_half_y + 0.03}]
        if {$net in $edge_ports} {
            set y1 $top
        }
        set half [expr {$net in $wide ? $pad_half : $trunk_half}]
        rect m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
        if {![dict exists $labels $net]} {
            dict set labels $net [list m2 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
        }
    }

    # Shields run the whole height and are tied at the first bar of their
    # tap, below the trunks that they run beside
    dict for {net places} $shields {
        set bar ""
        foreach name $stack {
            if {$bar eq "" && [dict get $rows $name kind] eq "bar" \
                    && [dict get $rows $name tap] eq [supply_tap $net]} {
                set bar $name
            }
        }
        set y [expr {([dict get $rows $bar y0] + [dict get $rows $bar y1]) / 2.0}]
        foreach x $places {
            rect m2 [expr {$x - $trunk_half}] [dict get $rows [lindex $stack 0] y0] \
                [expr {$x + $trunk_half}] $top
            rect m2 [expr {$x - $via_half_y}] [expr {$y - $via_half_y - 0.03}] \
                [expr {$x + $via_half_y}] [expr {$y + $via_half_y + 0.03}]
            rect m1 [expr {$x - $via_half_y}] [expr {$y - $via_half_x}] \
                [expr {$x + $via_half_y}] [expr {$y + $via_half_x}]
            rect via1 [expr {$x - $via_half_y}] [expr {$y - $via_half_y}] \
                [expr {$x + $via_half_y}] [expr {$y + $via_half_y}]
        }
    }
}

proc st::build {cell} {
    variable rows
    variable stack
    variable channels
    variable labels

    plan
    load $cell
    box values 0 0 0 0

    for {set i 0} {$i < [llength $stack]} {incr i} {
        set name [lindex $stack $i]
        if {[dict get $rows $name kind] eq "row"} {
            draw_row $name
        } else {
            set half 0
            foreach ring [rings] {
                lassign $ring tap first last
                if {$i == $first || $i == $last} {
                    set half [expr {max($half, [ring_half $first $last])}]
                }
            }
            draw_bar $name $half
        }
    }
    foreach ring [rings] {
        lassign $ring tap first last
        draw_ring_sides $tap $first $last [ring_half $first $last]
    }
    set index 0
    foreach channel $channels {
        draw_channel $index $channel
        incr index
    }
    draw_trunks

    # Supply labels on the outer bars
    foreach name [list [lindex $stack 0] [lindex $stack end]] {
        set net [expr {[dict get $rows $name tap] eq "ptap" ? "vss" : "vdd"}]
        set half 0
        foreach ring [rings] {
            lassign $ring tap first last
            set half [expr {max($half, [ring_half $first $last])}]
        }
        dict set labels $net [list m1 -0.5 [dict get $rows $name y0] 0.5 [dict get $rows $name y1]]
    }
}

proc st::ports {names} {
    variable labels
    set number 0
    foreach net $names {
        incr number
        if {![dict exists $labels $net]} {
            error "port $net has no metal to carry its label"
        }
        lassign [dict get $labels $net] layer x0 y0 x1 y1
        box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
        label $net c $layer
        port make $number
    }
}

proc st::finish {cell path} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    set width  [magic::i2u [expr {$x1 - $x0}]]
    set height [magic::i2u [expr {$y1 - $y0}]]
    # The implants that Magic adds on GDS output reach past the painted
    # layers, so the GDS is a little larger than this
    puts [format "strips: painted layers of %s span %.3f x %.3f um" $cell $width $height]
    gds write $path
}
