# ----------------------------------------------------------------------
# turned.tcl    Turned device strips at the slice pitch, mirrored
# ----------------------------------------------------------------------
# A strip is a column of diffusion whose gates run across it, so that
# the channel width lies along the slice's width and fingers stack along
# its height.  Each strip is described for the left half of the slice;
# the right half is its mirror image about x = 0, with every net of a
# matched pair replaced by its partner.  Connections leave a strip on li
# to vertical metal1 tracks at fixed places, and cross between tracks
# on metal2 jumpers.  The side rings lie on the slice boundary, so that
# neighbouring slices share them.

source [file join [file dirname [file normalize [info script]]] .. checks device_rules.tcl]

namespace eval tu {
    variable grid        0.005

    # Slice: half pitch, and the shared ring side centred on its edge
    variable half_pitch  1.47
    variable ring_width  0.17
    variable ring_inner  [expr {$half_pitch - $ring_width / 2.0}]
    variable ring_outer  [expr {$half_pitch + $ring_width / 2.0}]
    variable well_over   0.18

    # vdd rails in metal1 over the ring sides, shared with the neighbours
    variable rail_inner  1.415

    # Diffusion contacts and gates
    variable cut         0.17
    variable cut_half    0.085
    variable cut_inset   0.06    ;# licon.5c, across the strip
    variable column      0.28    ;# licon.11 either side of a cut
    variable column_end  0.285   ;# licon.5c at the end, licon.11 to the gate
    variable endcap      0.13    ;# poly.8
    variable pc_to_diff  0.19    ;# licon.14
    variable pc_to_pdiff 0.235   ;# licon.9
    variable pad_over    0.05    ;# licon.8
    variable pad_end     0.08    ;# licon.8a
    variable pad_height  0.27    ;# cut and licon.8 either side
    variable pc_li       0.33    ;# cut and li.5 either side, along the strip
    variable poly_space  0.21    ;# poly.2
    variable li_space    0.17    ;# li.3
    variable diff_space  0.27    ;# difftap.3

    # Tracks of the left half; C lies on the axis and carries only nets
    # that are their own mirror image.  O lies over the outer gate
    # contacts, licon.9 clear of a ptap ring and licon.14 of an ntap ring
    variable tracks      [dict create O -1.065 M -0.68 I -0.34 C 0.0]

    # Outer edge of a strip beside the ring, difftap.3 clear of it
    variable edge_bare   -1.115

    # Metal
    variable m1_half     0.07
    variable m1_space    0.14
    variable m1_area     0.083
    variable mcon_pad_x  0.115
    variable mcon_pad_y  0.145
    variable via_half    0.13
    variable via_long    0.16
    # Tracks nearer than this cannot hold two metal1 pads side by side
    variable track_clear 0.37
    variable m3_half     0.165
    variable sae_x       1.065

    # Mirror partners
    variable pairs [dict create q qb qb q x1 x2 x2 x1 g1 g2 g2 g1 \
        dout doutb doutb dout bl blb blb bl]

    # State of one build
    variable points   [dict create]
    variable bars     {}
    variable drops    {}
    variable labels   [dict create]
    variable places   [dict create]
    variable sizes_file {}

    # SAE reaches every strip on its metal3 trunks, so its metal1 stays
    # within each strip
    variable local_nets {sae}
    variable current {}

    # Tracks whose points, while isolated, meet on a piece of their own
    variable isolated [dict create]
}

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

proc tu::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc tu::rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

# A shape of the left half and its mirror image
proc tu::pair {layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    rect $layer [expr {-$x0}] $y0 [expr {-$x1}] $y1
}

proc tu::partner {net} {
    variable pairs
    if {[dict exists $pairs $net]} {
        return [dict get $pairs $net]
    }
    return $net
}

proc tu::track {name} {
    variable tracks
    if {![dict exists $tracks $name]} {
        error "no track named $name"
    }
    dict get $tracks $name
}

# Outer edge of a strip: padded, with gate contacts under track O, or
# bare, beside the ring
proc tu::edge {kind type} {
    variable edge_bare
    variable cut_half
    if {$kind eq "bare"} {
        return $edge_bare
    }
    snap [expr {[track O] + $cut_half + [pc_space $type]}]
}

proc tu::pc_space {type} {
    variable pc_to_diff
    variable pc_to_pdiff
    expr {$type eq "pfet" ? $pc_to_pdiff : $pc_to_diff}
}

# Points on the named tracks and their mirror images meet on pieces of
# their own, named group, until the tracks are isolated with no group
proc tu::isolate {names group} {
    variable isolated
    set isolated [dict create]
    if {$group eq ""} {
        return
    }
    foreach name $names {
        set x [track $name]
        dict set isolated [snap $x] $group
        dict set isolated [snap [expr {-$x}]] $group
    }
}

proc tu::sizes {path} {
    variable sizes_file
    set sizes_file $path
    uplevel #0 [list source $path]
}

# A point where a net meets a metal1 track, on one side only.  The
# points of a net on one track are joined, except for the local nets,
# which the points of each strip meet on a piece of their own
proc tu::point {x net y} {
    variable points
    variable local_nets
    variable current
    variable isolated
    set key "[snap $x] $net"
    if {$net in $local_nets} {
        append key " $current"
    } elseif {[dict exists $isolated [snap $x]]} {
        append key " [dict get $isolated [snap $x]]"
    }
    dict lappend points $key [snap $y]
}

# The same point and its mirror image
proc tu::point_pair {x net y} {
    point $x $net $y
    point [expr {-$x}] [partner $net] $y
}

# mcon with its metal1 pad, over li already drawn; the centre is snapped
# first, as for via1
proc tu::mcon_pair {x y} {
    variable cut_half
    variable mcon_pad_x
    variable mcon_pad_y
    set x [snap $x]
    set y [snap $y]
    pair mcon [expr {$x - $cut_half}] [expr {$y - $cut_half}] \
        [expr {$x + $cut_half}] [expr {$y + $cut_half}]
    pair m1 [expr {$x - $mcon_pad_x}] [expr {$y - $mcon_pad_y}] \
        [expr {$x + $mcon_pad_x}] [expr {$y + $mcon_pad_y}]
}

# via1 with pads long along metal1 (y) and metal2 (x).  The centre is
# snapped first: edges snapped one by one from a centre half a grid step
# off round apart in floating point, and leave a pad 0.025 um over the
# cut (via.5a).
proc tu::via1 {x y} {
    variable via_half
    variable via_long
    set x [snap $x]
    set y [snap $y]
    rect m1 [expr {$x - $via_half}] [expr {$y - $via_long}] [expr {$x + $via_half}] [expr {$y + $via_long}]
    rect m2 [expr {$x - $via_long}] [expr {$y - $via_half}] [expr {$x + $via_long}] [expr {$y + $via_half}]
    rect via1 [expr {$x - $via_half}] [expr {$y - $via_half}] [expr {$x + $via_half}] [expr {$y + $via_half}]
}

# ----------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------
# Items of a strip, from the bottom:
#   {col NET EXIT ?HEIGHT?}   EXIT is O, M, I, C, ring, {bar Y} or none
#   {gate NET L PAD}          PAD is O, ring, inner, C or OO
#   {gap HEIGHT}              a break in the diffusion
# A column leaves on li to a track (O, M, I, C), to the ring, down or up
# to a tap bar at Y, or not at all.  A gate's contact lies outside the
# strip (O: to track O; ring: tied to the ring; OO: the gate also runs
# across the axis to its mirror image), inside it (inner: to track I),
# or on the axis (C: the gate runs across the axis).

# Pad poly beyond a gate of length L on each side, along the strip
proc tu::overhang {length size} {
    expr {max(0.0, ($size - $length) / 2.0)}
}

# Which side of a strip from x0 to x1 a pad or a column's li reaches
proc tu::pad_side {pad} {
    switch -- $pad {
        O - ring - OO {return outer}
        inner         {return inner}
        default       {return none}
    }
}

proc tu::exit_side {exit x0 x1} {
    variable cut_half
    switch -- [lindex $exit 0] {
        O - ring {return outer}
        C        {return inner}
        M - I {
            set x [track [lindex $exit 0]]
            if {$x + $cut_half > $x1 + 0.02} {
                return inner
            }
            if {$x - $cut_half < $x0 - 0.02} {
                return outer
            }
            return none
        }
        default  {return none}
    }
}

# Height of an interior column between two gates, from what the pads on
# each side and the column's own li need
proc tu::column_height {below item above x0 x1} {
    variable column
    variable track_clear
    variable mcon_pad_y
    variable m1_space
    variable poly_space
    variable li_space
    variable pad_height
    variable pc_li
    variable cut
    set height $column
    lassign $below - net_below length_below pad_below
    lassign $above - net_above length_above pad_above
    lassign $item - net exit
    set same [expr {$net_below eq $net_above && $pad_below eq $pad_above}]
    set side [exit_side $exit $x0 $x1]
    foreach pads {outer inner} {
        set lower [expr {[pad_side $pad_below] eq $pads}]
        set upper [expr {[pad_side $pad_above] eq $pads}]
        if {$lower && $upper && !$same} {
            set height [expr {max($height, $poly_space \
                + [overhang $length_below $pad_height] + [overhang $length_above $pad_height])}]
            set height [expr {max($height, $li_space \
                + [overhang $length_below $pc_li] + [overhang $length_above $pc_li])}]
        }
        # A column whose li crosses a pad zone keeps li space to the pads
        if {$side eq $pads} {
            foreach gate [list $below $above] flag [list $lower $upper] {
                if {$flag && [lindex $gate 1] ne $net} {
                    set length [lindex $gate 2]
                    set need [expr {2 * ($li_space + $cut / 2.0 + [overhang $length $pc_li])}]
                    set height [expr {max($height, $need)}]
                }
            }
        }
    }
    # A column's contact on a track beside the track of a gate contact
    # on another net keeps the metal1 pads of the two apart
    set column_x [exit_x $exit]
    foreach gate [list $below $above] {
        lassign $gate - gate_net length pad
        set pad_x [pad_x $pad]
        if {$column_x ne "" && $pad_x ne "" && $gate_net ne $net
                && abs($column_x - $pad_x) < $track_clear} {
            set height [expr {max($height, 2 * (2 * $mcon_pad_y + $m1_space) - $length)}]
        }
    }
    return $height
}

# Track x of a column's exit, or "" for none
proc tu::exit_x {exit} {
    switch -- [lindex $exit 0] {
        O - M - I - C {return [track [lindex $exit 0]]}
        default       {return ""}
    }
}

# Track x of a gate contact's mcon, or "" for none
proc tu::pad_x {pad} {
    switch -- $pad {
        O - OO  {return [track O]}
        inner   {return [track I]}
        C       {return [track C]}
        default {return ""}
    }
}

# Height of an end column.  A column whose li crosses the pad zone of
# the gate beside it, on another net, has its cut at the far end and
# keeps li space to the gate's pad.
proc tu::end_height {before item after x0 x1} {
    variable column_end
    variable li_space
    variable cut
    variable pc_li
    set gate [expr {[lindex $before 0] eq "gate" ? $before : $after}]
    if {[lindex $gate 0] ne "gate"} {
        return $column_end
    }
    lassign $item - net exit
    lassign $gate - gate_net length pad
    if {$gate_net ne $net && [exit_side $exit $x0 $x1] eq [pad_side $pad]} {
        return [expr {0.06 + $cut + $li_space + [overhang $length $pc_li] + 0.01}]
    }
    return $column_end
}

# Place the items of a strip from y up: {kind item y0 y1} for each
proc tu::plan_strip {items y x0 x1} {
    variable column_end
    variable diff_space
    set placed {}
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        switch -- [lindex $item 0] {
            gap {
                set height [lindex $item 1]
                if {$height < $diff_space} {
                    error "a gap of $height um is under the diffusion spacing $diff_space um"
                }
            }
            gate {
                set height [lindex $item 2]
            }
            col {
                set before [expr {$i > 0 ? [lindex $items $i-1] : {gap}}]
                set after  [expr {$i < $count - 1 ? [lindex $items $i+1] : {gap}}]
                if {[lindex $before 0] eq "gap" || [lindex $after 0] eq "gap"} {
                    set height [end_height $before $item $after $x0 $x1]
                } else {
                    set height [column_height $before $item $after $x0 $x1]
                }
                if {[llength $item] > 3} {
                    set height [expr {max($height, [lindex $item 3])}]
                }
            }
            default {
                error "unknown strip item $item"
            }
        }
        lappend placed [list [lindex $item 0] $item [snap $y] [snap [expr {$y + $height}]]]
        set y [expr {$y + $height}]
    }
    return $placed
}

# Draw a strip from y up and its mirror image.  Type nfet or pfet, width
# of each finger, and where it lies: padded or bare.
proc tu::strip {name type width kind y items} {
    variable sizes_file
    variable places
    foreach item $items {
        if {[lindex $item 0] eq "gate"} {
            set problem [device_rules::problem sky130_fd_pr__${type}_01v8 L [lindex $item 2]]
            if {$problem eq ""} {
                set problem [device_rules::problem sky130_fd_pr__${type}_01v8 W $width]
            }
            if {$problem ne ""} {
                error "$sizes_file: strip $name: $problem"
            }
        }
    }
    variable current
    set current $name
    set x0 [edge $kind $type]
    set x1 [snap [expr {$x0 + $width}]]
    set placed [plan_strip $items $y $x0 $x1]
    draw_strip $name $type $x0 $x1 $placed
    dict set places $name $placed
    return $placed
}

# Centre of an item of a placed strip, found by its index
proc tu::centre {name index} {
    variable places
    set item [lindex [dict get $places $name] $index]
    expr {([lindex $item 2] + [lindex $item 3]) / 2.0}
}

proc tu::item_bottom {name index} {
    variable places
    lindex [dict get $places $name] $index 2
}

proc tu::top {name} {
    variable places
    lindex [dict get $places $name] end 3
}

# Where the cut of a column lies: against the gate beside an end, or in
# the middle
proc tu::cut_centre {placed i} {
    variable cut_half
    set count [llength $placed]
    lassign [lindex $placed $i] kind item y0 y1
    set below [expr {$i > 0 ? [lindex $placed $i-1 0] : "gap"}]
    set above [expr {$i < $count - 1 ? [lindex $placed $i+1 0] : "gap"}]
    variable column_end
    set far [expr {$y1 - $y0 > $column_end + 0.005}]
    if {$below eq "gap" && $above eq "gate"} {
        return [expr {$far ? $y0 + 0.06 + $cut_half : $y1 - 0.055 - $cut_half}]
    }
    if {$above eq "gap" && $below eq "gate"} {
        return [expr {$far ? $y1 - 0.06 - $cut_half : $y0 + 0.055 + $cut_half}]
    }
    return [expr {($y0 + $y1) / 2.0}]
}

proc tu::draw_strip {name type x0 x1 placed} {
    variable cut_half
    variable cut_inset
    variable endcap
    variable pad_over
    variable pad_end
    variable pc_li
    variable ring_inner
    if {$x1 > -0.235 + 1e-9} {
        error [format "strip %s: a finger of %.3f um leaves under 0.47 um between the halves" \
            $name [expr {$x1 - $x0}]]
    }
    set diff [expr {$type eq "nfet" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "nfet" ? "ndc" : "pdc"}]
    set ring_li [expr {-$ring_inner - 0.02}]

    # Diffusion, island by island
    set start {}
    foreach entry $placed {
        lassign $entry kind item y0 y1
        if {$kind eq "gap"} {
            if {$start ne ""} {
                pair $diff $x0 $start $x1 $previous
            }
            set start {}
            continue
        }
        if {$start eq ""} {
            set start $y0
        }
        set previous $y1
    }
    if {$start ne ""} {
        pair $diff $x0 $start $x1 $previous
    }

    # Columns
    set count [llength $placed]
    set column_y [dict create]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $placed $i] kind item y0 y1
        if {$kind ne "col"} {
            continue
        }
        lassign $item - net exit
        set yc [cut_centre $placed $i]
        dict set column_y $i $yc
        pair $contact [expr {$x0 + $cut_inset}] [expr {$yc - $cut_half}] \
            [expr {$x1 - $cut_inset}] [expr {$yc + $cut_half}]
        set li_x0 [expr {$x0 - 0.02}]
        set li_x1 [expr {$x1 + 0.02}]
        set li_y0 [expr {$yc - $cut_half}]
        set li_y1 [expr {$yc + $cut_half}]
        switch -- [lindex $exit 0] {
            O - M - I {
                set x [track [lindex $exit 0]]
                pair li [expr {min($li_x0, $x - $cut_half)}] $li_y0 \
                    [expr {max($li_x1, $x + $cut_half)}] $li_y1
                mcon_pair $x $yc
                point_pair $x $net $yc
            }
            C {
                pair li $li_x0 $li_y0 0.0 $li_y1
                mcon_pair 0.0 $yc
                point 0.0 $net $yc
            }
            ring {
                pair li $ring_li $li_y0 $li_x1 $li_y1
            }
            bar {
                set target [lindex $exit 1]
                pair li $li_x0 $li_y0 $li_x1 $li_y1
                pair li [expr {$x0 + $cut_inset}] [expr {min($yc, $target)}] \
                    [expr {$x1 - $cut_inset}] [expr {max($yc, $target)}]
            }
            none {
                pair li $li_x0 $li_y0 $li_x1 $li_y1
            }
            default {
                error "strip $name: unknown exit $exit"
            }
        }
    }

    # Gates; neighbouring pads of one net on one side share a spine
    set space [pc_space $type]
    set outer_pc [expr {$x0 - $space - $cut_half}]
    set inner_pc [expr {$x1 + $space + $cut_half}]
    set pad_x [expr {$cut_half + $pad_end}]
    set pad_y [expr {$cut_half + $pad_over}]
    set li_y  [expr {$pc_li / 2.0}]
    set last_pad {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $placed $i] kind item y0 y1
        if {$kind ne "gate"} {
            continue
        }
        lassign $item - net length pad
        set yc [expr {($y0 + $y1) / 2.0}]
        switch -- $pad {
            O - ring - OO {
                set pc_x $outer_pc
                set poly_x0 [expr {$pc_x - $pad_x}]
                set poly_x1 [expr {$pad eq "OO" ? 0.0 : $x1 + $endcap}]
            }
            inner {
                set pc_x $inner_pc
                set poly_x0 [expr {$x0 - $endcap}]
                set poly_x1 [expr {$pc_x + $pad_x}]
                if {$poly_x1 > -0.105 + 1e-9} {
                    error "strip $name: the inner gate contacts of the two halves lie under 0.21 um apart"
                }
            }
            C {
                set pc_x 0.0
                set poly_x0 [expr {$x0 - $endcap}]
                set poly_x1 0.0
                if {$x1 > -($space + $cut_half) + 1e-9} {
                    error "strip $name: no room for a gate contact on the axis"
                }
            }
            default {
                error "strip $name: unknown pad $pad"
            }
        }
        pair poly $poly_x0 $y0 $poly_x1 $y1
        pair poly [expr {$pc_x - $pad_x}] [expr {$yc - $pad_y}] \
            [expr {$pc_x + $pad_x}] [expr {$yc + $pad_y}]
        pair pc [expr {$pc_x - $cut_half}] [expr {$yc - $cut_half}] \
            [expr {$pc_x + $cut_half}] [expr {$yc + $cut_half}]
        pair li [expr {$pc_x - $cut_half}] [expr {$yc - $li_y}] \
            [expr {$pc_x + $cut_half}] [expr {$yc + $li_y}]

        # Spine to the last pad of the same net on the same side
        if {$last_pad ne ""} {
            lassign $last_pad last_net last_side last_y last_index
            if {$last_net eq $net && $last_side eq $pad && $last_index == $i - 2} {
                pair poly [expr {$pc_x - $pad_x}] $last_y [expr {$pc_x + $pad_x}] $yc
                pair li [expr {$pc_x - $cut_half}] $last_y [expr {$pc_x + $cut_half}] $yc
            }
        }
        set last_pad [list $net $pad $yc $i]

        switch -- $pad {
            O - OO {
                mcon_pair $pc_x $yc
                point_pair $pc_x $net $yc
            }
            inner {
                set x [track I]
                pair li [expr {min($pc_x, $x) - $cut_half}] [expr {$yc - $cut_half}] \
                    [expr {max($pc_x, $x) + $cut_half}] [expr {$yc + $cut_half}]
                mcon_pair $x $yc
                point_pair $x $net $yc
            }
            ring {
                # Tied to the ring, over the span to a neighbouring column
                # that is tied there too
                set low [expr {$yc - $cut_half}]
                set high [expr {$yc + $cut_half}]
                foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
                    if {[dict exists $column_y $j]} {
                        lassign [lindex $placed $j 1] - other exit
                        if {$other eq $net && $exit eq "ring"} {
                            set low [expr {min($low, [dict get $column_y $j] - $cut_half)}]
                            set high [expr {max($high, [dict get $column_y $j] + $cut_half)}]
                        }
                    }
                }
                pair li $ring_li $low [expr {$pc_x + $cut_half}] $high
            }
            C {
                mcon_pair 0.0 $yc
                point 0.0 $net $yc
            }
        }
    }
}

# ----------------------------------------------------------------------
# Taps, rings and wells
# ----------------------------------------------------------------------

# A tap bar across the slice, bottom at y; returns its top
proc tu::bar {tap y} {
    variable bars
    variable ring_outer
    variable cut_half
    set height 0.29
    set plus [expr {$tap eq "ptap" ? "psd" : "nsd"}]
    set cut  [expr {$tap eq "ptap" ? "psc" : "nsc"}]
    set net  [expr {$tap eq "ptap" ? "vss" : "vdd"}]
    rect $plus -$ring_outer $y $ring_outer [expr {$y + $height}]
    rect li -$ring_outer $y $ring_outer [expr {$y + $height}]
    set middle [expr {$y + $height / 2.0}]
    rect $cut [expr {-$ring_outer + 0.12}] [expr {$middle - $cut_half}] \
        [expr {$ring_outer - 0.12}] [expr {$middle + $cut_half}]
    lappend bars [list $net $y [expr {$y + $height}]]
    return [snap [expr {$y + $height}]]
}

# Ring sides between two bars, on the slice boundary
proc tu::ring {tap y0 y1} {
    variable ring_inner
    variable ring_outer
    variable cut_half
    set plus [expr {$tap eq "ptap" ? "psd" : "nsd"}]
    set cut  [expr {$tap eq "ptap" ? "psc" : "nsc"}]
    pair $plus -$ring_outer $y0 -$ring_inner $y1
    pair li -$ring_outer $y0 -$ring_inner $y1
    pair $cut -$ring_outer [expr {$y0 + 0.55}] -$ring_inner [expr {$y1 - 0.55}]
}

# vdd rails on the slice boundary from y0 to y1, tied to the ring sides
# of the n-wells between
proc tu::rails {y0 y1 ties} {
    variable rail_inner
    variable ring_outer
    variable half_pitch
    variable cut_half
    pair m1 -$ring_outer $y0 -$rail_inner $y1
    foreach {t0 t1} $ties {
        pair mcon [expr {-$half_pitch - $cut_half}] [expr {$t0 + 0.6}] \
            [expr {-$half_pitch + $cut_half}] [expr {$t1 - 0.6}]
        pair m1 [expr {-$half_pitch - $cut_half - 0.03}] [expr {$t0 + 0.54}] \
            [expr {-$half_pitch + $cut_half + 0.03}] [expr {$t1 - 0.54}]
    }
}

proc tu::well {y0 y1} {
    variable ring_outer
    variable well_over
    set x [expr {$ring_outer + $well_over}]
    rect nwell -$x [expr {$y0 - $well_over}] $x [expr {$y1 + $well_over}]
}

# ----------------------------------------------------------------------
# Metal
# ----------------------------------------------------------------------

# A metal2 jumper between two tracks at height y, on one side only
proc tu::jumper {net x0 x1 y} {
    variable via_half
    variable m1_half
    via1 $x0 $y
    via1 $x1 $y
    # A long jumper is a minimum-width line between its pads; a short one
    # is as tall as its pads, so that no notch is left between them
    set half [expr {abs($x1 - $x0) > 0.6 ? $m1_half : $via_half}]
    rect m2 [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
    point $x0 $net $y
    point $x1 $net $y
}

# A metal1 jog between two neighbouring tracks of one net on one side
proc tu::jog {net x0 x1 y} {
    variable via_half
    rect m1 [expr {min($x0, $x1) - $via_half}] [expr {$y - $via_half}] \
        [expr {max($x0, $x1) + $via_half}] [expr {$y + $via_half}]
    point $x0 $net $y
    point $x1 $net $y
}

# SAE down from its metal3 trunks to a pad at x (left side) and its
# mirror, or to one pad on the axis through a metal2 bar
proc tu::sae_drop {x y} {
    variable drops
    variable sae_x
    variable m1_half
    if {abs($x) < 1e-6} {
        rect m2 -$sae_x [expr {$y - $m1_half}] $sae_x [expr {$y + $m1_half}]
        via1 0.0 $y
        point 0.0 sae $y
    } else {
        via1 $x $y
        via1 [expr {-$x}] $y
    }
    foreach side {-1 1} {
        set xs [expr {$side * $sae_x}]
        rect via2 [expr {$xs - 0.14}] [expr {$y - 0.14}] [expr {$xs + 0.14}] [expr {$y + 0.14}]
        rect m2 [expr {$xs - 0.16}] [expr {$y - 0.185}] [expr {$xs + 0.16}] [expr {$y + 0.185}]
    }
    lappend drops $y
}

# A port carried up or down on metal2 from a track point to an edge
proc tu::port_m2 {net x y edge} {
    variable labels
    variable m1_half
    via1 $x $y
    point $x $net $y
    rect m2 [expr {$x - $m1_half}] $y [expr {$x + $m1_half}] $edge
    dict set labels $net [list m2 [expr {$x - $m1_half}] [expr {min($y, $edge)}] \
        [expr {$x + $m1_half}] [expr {max($y, $edge)}]]
}

# A port carried on its metal1 track to an edge
proc tu::port_m1 {net x edge} {
    variable labels
    variable m1_half
    point $x $net $edge
    dict set labels $net [list m1 [expr {$x - $m1_half}] $edge \
        [expr {$x + $m1_half}] [expr {$edge + 0.2}]]
}

# Vertical metal1 of every net on every track, from its lowest to its
# highest point; two nets on one track must not meet
proc tu::draw_tracks {} {
    variable points
    variable mcon_pad_x
    variable m1_half
    variable m1_space
    variable via_long
    set segments [dict create]
    dict for {key ys} $points {
        lassign $key x net
        set ys [lsort -real -unique $ys]
        set y0 [expr {[lindex $ys 0] - $via_long}]
        set y1 [expr {[lindex $ys end] + $via_long}]
        dict lappend segments $x [list $net $y0 $y1]
        rect m1 [expr {$x - $m1_half}] [expr {$y0 + $via_long - 0.07}] \
            [expr {$x + $m1_half}] [expr {$y1 - $via_long + 0.07}]
        # Pads closer than the metal1 space along a track are filled, so
        # that no notch is left between them
        for {set i 1} {$i < [llength $ys]} {incr i} {
            set low [lindex $ys $i-1]
            set high [lindex $ys $i]
            if {$high - $low < 2 * $via_long + $m1_space} {
                rect m1 [expr {$x - $mcon_pad_x}] $low [expr {$x + $mcon_pad_x}] $high
            }
        }
    }
    dict for {x list} $segments {
        set list [lsort -real -index 1 $list]
        for {set i 1} {$i < [llength $list]} {incr i} {
            lassign [lindex $list $i-1] net_a a0 a1
            lassign [lindex $list $i] net_b b0 b1
            if {$net_a ne $net_b && $b0 < $a1 + $m1_space} {
                error [format "track at x = %s: %s (%.3f to %.3f) meets %s (%.3f to %.3f)" \
                    $x $net_a $a0 $a1 $net_b $b0 $b1]
            }
        }
    }
    return $segments
}

# Metal1 over each bar, broken where a track of another net crosses it
proc tu::draw_bars {segments} {
    variable bars
    variable ring_outer
    variable m1_space
    variable m1_half
    variable cut_half
    variable rail_inner
    variable m1_area
    variable via_half
    variable cut
    foreach bar $bars {
        lassign $bar net y0 y1
        # A vss bar stops short of the vdd rails on the slice boundary
        set reach [expr {$net eq "vdd" ? $ring_outer : $rail_inner - $m1_space}]
        set holes {}
        set joined {}
        dict for {x list} $segments {
            foreach segment $list {
                lassign $segment other s0 s1
                if {$s0 < $y1 && $s1 > $y0} {
                    if {$other ne $net} {
                        lappend holes [list [expr {$x - $via_half - $m1_space}] [expr {$x + $via_half + $m1_space}]]
                    } else {
                        lappend joined $x
                    }
                }
            }
        }
        set holes [lsort -real -index 0 $holes]
        set x -$reach
        foreach hole [concat $holes [list [list $reach $reach]]] {
            lassign $hole h0 h1
            # A piece under the metal1 area rule is kept only where a track
            # of the bar's net joins it
            set keep [expr {($h0 - $x) * ($y1 - $y0) >= $m1_area}]
            foreach place $joined {
                if {$place > $x && $place < $h0} {
                    set keep 1
                }
            }
            if {$keep && $h0 - $x >= 2 * $m1_half} {
                rect m1 $x $y0 $h0 $y1
            }
            if {$keep && $h0 - $x >= $cut + 0.06} {
                set middle [expr {($y0 + $y1) / 2.0}]
                rect mcon [expr {$x + 0.03}] [expr {$middle - $cut_half}] \
                    [expr {$h0 - 0.03}] [expr {$middle + $cut_half}]
            }
            set x [expr {max($x, $h1)}]
        }
    }
}

proc tu::draw_sae {top bottom} {
    variable drops
    variable sae_x
    variable m3_half
    variable labels
    set y0 [expr {[tcl::mathfunc::min {*}$drops] - 0.17}]
    set y1 [expr {[tcl::mathfunc::max {*}$drops] + 0.17}]
    pair m3 [expr {-$sae_x - $m3_half}] $y0 [expr {-$sae_x + $m3_half}] $y1
    dict set labels sae [list m3 [expr {-$sae_x - $m3_half}] $y0 [expr {-$sae_x + $m3_half}] $y1]
}

proc tu::label_supply {net x0 y0 x1 y1} {
    variable labels
    dict set labels $net [list m1 $x0 $y0 $x1 $y1]
}

proc tu::ports {names} {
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

proc tu::finish {cell path} {
    select top cell
    lassign [box values] x0 y0 x1 y1
    set width  [magic::i2u [expr {$x1 - $x0}]]
    set height [magic::i2u [expr {$y1 - $y0}]]
    puts [format "turned: painted layers of %s span %.3f x %.3f um" $cell $width $height]
    gds write $path
}
