# ----------------------------------------------------------------------
# sa_layout.tcl    Shared layout procedures of the sense amplifier
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] .. checks device_rules.tcl]

namespace eval sa {
    variable grid          0.005
    variable ring_width    0.29
    variable ring_space    0.27
    variable well_gap      0.20
    variable well_over     0.18
    variable diff_space    0.27
    variable tap_space     0.27
    variable stub_width    0.14
    variable track_width   0.14
    variable track_pitch   0.42
    variable track_margin  0.27
    variable trunk_width   0.30
    variable trunk_pitch   0.63
    variable m1_space      0.14
    variable pad_half      0.13

    variable device
    variable sizes_file {}
    variable generated 0
    variable rows     [dict create]
    variable row      {}
    variable aligned  [dict create]
    variable elements {}
    variable width    0
    variable bars     {}
    variable slots    [dict create]
    variable vias     [dict create]
    variable pads     [dict create]
    variable segments [dict create]
    variable jumpers  [dict create]
    variable trunks   [dict create]
}

# ----------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------

proc sa::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc sa::rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc sa::center_rect {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Pads are long across a track and long along a source or drain stripe
proc sa::via1 {x y {along x}} {
    if {$along eq "x"} {
        center_rect m1 $x $y 0.16 0.13
        center_rect m2 $x $y 0.16 0.13
    } else {
        center_rect m1 $x $y 0.13 0.16
        center_rect m2 $x $y 0.13 0.16
    }
    center_rect via1 $x $y 0.13 0.13
}

proc sa::via2 {x y} {
    center_rect m2   $x $y 0.185 0.14
    center_rect m3   $x $y 0.165 0.165
    center_rect via2 $x $y 0.14 0.14
}

# Bounding box in um of one layer of the edit cell
proc sa::extent {layer} {
    box values -100000 -100000 100000 100000
    select clear
    select area $layer
    set bounds [select bbox]
    select clear
    if {[llength $bounds] != 4} {
        error "no $layer found"
    }
    set result {}
    foreach value $bounds {
        lappend result [magic::i2u $value]
    }
    return $result
}

# ----------------------------------------------------------------------
# Devices and rows
# ----------------------------------------------------------------------

# Source the sizes file of the cell into the global namespace
proc sa::sizes {path} {
    variable sizes_file $path
    uplevel #0 [list source $path]
}

proc sa::begin {cell} {
    variable cell_name $cell
    drc off
    load $cell
    box values 0 0 0 0
}

# A row puts the gate contacts of its devices on one side, up or down
proc sa::row {name side} {
    variable rows
    variable row
    if {$side ni {up down}} {
        error "row $name: gate side must be up or down"
    }
    dict set rows $name [dict create side $side devices {}]
    set row $name
}

# Nets are {west gate east}
proc sa::device {name type width length nets} {
    variable rows
    variable row
    variable device
    variable generated
    variable sizes_file

    # Magic would redraw a device below the kit minimum at the minimum
    foreach parameter {W L} value [list $width $length] {
        set problem [device_rules::problem sky130_fd_pr__${type}_01v8 $parameter $value]
        if {$problem ne ""} {
            error "$sizes_file: layout device $name (sky130_fd_pr__${type}_01v8): $problem"
        }
    }

    set up [expr {[dict get $rows $row side] eq "up"}]

    # Generate each device at its own spot, because Magic refuses a second
    # instance of the same cell on top of the first.
    set spot [snap [expr {-20.0 * [incr generated]}]]
    box values ${spot}um -100um ${spot}um -100um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w [snap $width] l [snap $length] nf 1 guard 0 \
        topc $up botc [expr {!$up}]
    if {[instance list celldef $name] eq ""} {
        error "generator failed for $name"
    }

    set device($name,type) $type
    set device($name,nets) $nets
    set device($name,row)  $row
    probe $name
    dict with rows $row {
        lappend devices $name
    }
}

# Place a device with its west diffusion edge under that of another
proc sa::align {name reference} {
    variable aligned
    dict set aligned $name $reference
}

proc sa::probe {name} {
    variable device

    set type $device($name,type)
    pushstack [instance list celldef $name]
    select top cell
    set device($name,bounds) {}
    foreach value [box values] {
        lappend device($name,bounds) [magic::i2u $value]
    }
    set device($name,gate)    [extent $type]
    set device($name,diff)    [extent [string index $type 0]diff]
    set device($name,contact) [extent [string index $type 0]dc]
    set device($name,poly)    [extent pc]
    popstack
}

proc sa::is_dummy {name} {
    variable device
    lassign $device($name,nets) west gate east
    expr {$west eq "vss" && $gate eq "vss" && $east eq "vss"}
}

proc sa::diff_width {name} {
    variable device
    lassign $device($name,diff) x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

# Move a device so that its west diffusion edge is at x and its
# gate-side diffusion edge at y
proc sa::place {name x y} {
    variable device
    variable rows

    lassign $device($name,diff) diff_x0
    lassign $device($name,gate) gate_x0 gate_y0 gate_x1 gate_y1
    lassign $device($name,bounds) bound_x0 bound_y0
    set shift_x [expr {$x - $diff_x0}]
    if {[dict get $rows $device($name,row) side] eq "down"} {
        set shift_y [expr {$y - $gate_y0}]
    } else {
        set shift_y [expr {$y - $gate_y1}]
    }
    select cell $name
    move to [snap [expr {$bound_x0 + $shift_x}]]um \
        [snap [expr {$bound_y0 + $shift_y}]]um
    select clear
    set device($name,shift) [list [snap $shift_x] [snap $shift_y]]
}

# ----------------------------------------------------------------------
# Placed geometry
# ----------------------------------------------------------------------

# Stripe of a source or drain: {x y0 y1}
proc sa::stripe {name which} {
    variable device
    lassign $device($name,shift) shift_x shift_y
    lassign $device($name,gate) gate_x0 gate_y0 gate_x1 gate_y1
    lassign $device($name,contact) contact_x0 contact_y0 contact_x1 contact_y1
    set y0 [expr {$gate_y0 + $shift_y}]
    set y1 [expr {$gate_y1 + $shift_y}]
    if {$which eq "w"} {
        return [list [expr {$contact_x0 + 0.085 + $shift_x}] $y0 $y1]
    }
    return [list [expr {$contact_x1 - 0.085 + $shift_x}] $y0 $y1]
}

# Metal1 pad of the gate contact: {x y half_x half_y}
proc sa::gate_pad {name} {
    variable device
    lassign $device($name,shift) shift_x shift_y
    lassign $device($name,poly) x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0 + $shift_x}] \
        [expr {($y0 + $y1) / 2.0 + $shift_y}] \
        [expr {($x1 - $x0) / 2.0 + 0.06}] [expr {($y1 - $y0) / 2.0 + 0.03}]
}

# Diffusion of a placed device: {x0 y0 x1 y1}
proc sa::diffusion {name} {
    variable device
    lassign $device($name,shift) shift_x shift_y
    lassign $device($name,diff) x0 y0 x1 y1
    lassign $device($name,gate) gate_x0 gate_y0 gate_x1 gate_y1
    list [expr {$x0 + $shift_x}] [expr {$gate_y0 + $shift_y}] \
        [expr {$x1 + $shift_x}] [expr {$gate_y1 + $shift_y}]
}

# Smallest distance from a stub centre to the gate centre that keeps the
# stub clear of the gate pad
proc sa::clear_of_pad {name} {
    variable stub_width
    variable m1_space
    variable pad_half
    lassign [gate_pad $name] x y half_x
    expr {max($half_x, $pad_half + 0.03) + $m1_space + $stub_width / 2.0 + 0.01}
}

# Extremes of the metal1 and diffusion of a placed row: {low high}
proc sa::row_reach {name} {
    variable rows
    set side [dict get $rows $name side]
    set low 1e9
    set high -1e9
    foreach member [dict get $rows $name devices] {
        lassign [diffusion $member] x0 y0 x1 y1
        set low  [expr {min($low, $y0)}]
        set high [expr {max($high, $y1)}]
        lassign [gate_pad $member] x y half_x half_y
        set low  [expr {min($low, $y - $half_y)}]
        set high [expr {max($high, $y + $half_y)}]
    }
    list $low $high
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Neighbours that face each other on one net share a strap, and each
# side of a gap is told how far its metal1 reaches into the gap.
proc sa::row_plan {name} {
    variable rows
    variable device
    variable aligned

    set members [dict get $rows $name devices]
    set groups {}
    for {set index 0} {$index < [llength $members]} {incr index} {
        set member [lindex $members $index]
        foreach which {w e} {
            set net [lindex $device($member,nets) [expr {$which eq "w" ? 0 : 2}]]
            set key [list $member $which]
            if {[is_dummy $member]} continue
            if {$which eq "w" && $index > 0} {
                set left [lindex $members [expr {$index - 1}]]
                if {![is_dummy $left] && [lindex $device($left,nets) 2] eq $net
                        && ![dict exists $aligned $member]} {
                    continue
                }
            }
            set group [list $net $key]
            if {$which eq "e" && $index < [llength $members] - 1} {
                set right [lindex $members [expr {$index + 1}]]
                if {![is_dummy $right] && [lindex $device($right,nets) 0] eq $net
                        && ![dict exists $aligned $right]} {
                    lappend group [list $right w]
                }
            }
            lappend groups $group
        }
    }
    dict set rows $name groups $groups
}

proc sa::stack {list} {
    variable elements $list
    variable rows
    variable width
    variable bars
    variable slots
    variable aligned
    variable device
    variable ring_width
    variable ring_space
    variable well_gap
    variable well_over
    variable track_pitch
    variable track_margin
    variable tap_space
    variable m1_space

    set index 0
    foreach element $elements {
        switch [lindex $element 0] {
            row {
                dict set rows [lindex $element 1] index $index
            }
            channel {
                dict set slots $index [dict create \
                    heights {} nets [lrange $element 1 end]]
            }
        }
        incr index
    }
    dict for {name info} $rows {
        row_plan $name
    }

    # Widths and x placement
    set widest 0
    set spans [dict create]
    dict for {name info} $rows {
        set total 0
        set previous {}
        set offsets {}
        foreach member [dict get $info devices] {
            if {[dict exists $aligned $member]} continue
            if {$previous ne ""} {
                set total [expr {$total + [gap $previous $member]}]
            }
            lappend offsets $member $total
            set total [expr {$total + [diff_width $member]}]
            set previous $member
        }
        dict set spans $name [list $total $offsets]
        set widest [expr {max($widest, $total)}]
    }
    set width [snap [expr {$widest + 2 * ($ring_width + $ring_space)}]]
    set centre [expr {$width / 2.0}]
    set places [dict create]
    dict for {name span} $spans {
        lassign $span total offsets
        foreach {member offset} $offsets {
            dict set places $member [expr {$centre - $total / 2.0 + $offset}]
        }
    }
    dict for {member reference} $aligned {
        dict set places $member [dict get $places $reference]
    }

    # Heights, from the bottom up
    set previous {}
    set level 0
    set open [dict create]
    set rings {}
    set index 0
    foreach element $elements {
        set kind [lindex $element 0]
        switch $kind {
            bar {
                set tap [lindex $element 1]
                switch [lindex $previous 0] {
                    channel {set y0 [expr {$level + $track_margin}]}
                    bar     {set y0 [expr {$level + $well_gap + $well_over}]}
                    row {
                        lassign [row_reach [lindex $previous 1]] low high
                        set y0 [expr {max($level + $tap_space, $high + $m1_space)}]
                    }
                    default {set y0 [expr {$tap eq "ntap" ? $well_over : 0}]}
                }
                set y1 [expr {$y0 + $ring_width}]
                if {[dict exists $open $tap]} {
                    lappend rings [list $tap [dict get $open $tap] $y1]
                    dict unset open $tap
                } else {
                    dict set open $tap $y0
                }
                lappend bars [list $tap $y0 $y1 $index]
                set level $y1
            }
            channel {
                switch [lindex $previous 0] {
                    bar {set first [expr {$level + $track_margin}]}
                    row {
                        lassign [row_reach [lindex $previous 1]] low high
                        set first [expr {$high + $track_margin}]
                    }
                    default {error "a channel must follow a bar or a row"}
                }
                set heights {}
                set count [expr {[llength $element] - 1}]
                for {set slot 0} {$slot < $count} {incr slot} {
                    lappend heights [snap [expr {$first + $slot * $track_pitch}]]
                }
                dict set slots $index [dict create \
                    heights $heights nets [lrange $element 1 end]]
                set level [lindex $heights end]
            }
            row {
                set name [lindex $element 1]
                switch [lindex $previous 0] {
                    channel {set floor [expr {$level + $track_margin}]}
                    bar     {set floor [expr {$level + $tap_space}]}
                    default {error "a row must follow a channel or a bar"}
                }
                place_row $name $floor $places
                set level [lindex [row_reach $name] 1]
            }
            default {
                error "unknown floorplan element $kind"
            }
        }
        set previous $element
        incr index
    }
    if {[dict size $open] > 0} {
        error "tap ring left open: [dict keys $open]"
    }

    foreach ring $rings {
        lassign $ring tap y0 y1
        draw_ring $tap 0 $y0 $width $y1
    }
}

# Diffusion gap between two neighbours, widened where a stub leaves
# through the gate side into the gap
proc sa::gap {left right} {
    variable diff_space
    variable m1_space
    variable stub_width
    set reach 0
    foreach {member which} [list $left e $right w] {
        set reach [expr {$reach + [jog_reach $member $which]}]
    }
    expr {max($diff_space, $reach + $m1_space + 0.03)}
}

# How far past its diffusion edge the metal1 of one side may reach
proc sa::jog_reach {name which} {
    variable device
    variable rows
    variable stub_width
    if {[is_dummy $name]} {
        return -0.03
    }
    set row $device($name,row)
    foreach group [dict get $rows $row groups] {
        set members [lrange $group 1 end]
        if {[list $name $which] ni $members} continue
        if {[llength $members] > 1} {
            return -0.03
        }
        if {[exit_side [lindex $group 0] $row] ne "gate"} {
            return -0.03
        }
        lassign $device($name,gate) gate_x0 gate_y0 gate_x1 gate_y1
        lassign $device($name,diff) diff_x0 diff_y0 diff_x1 diff_y1
        set edge [expr {($diff_x1 - $diff_x0) / 2.0}]
        set need [expr {[clear_of_pad_raw $name] + $stub_width / 2.0}]
        return [expr {max(-0.03, $need - $edge)}]
    }
    return -0.03
}

proc sa::clear_of_pad_raw {name} {
    variable device
    variable stub_width
    variable m1_space
    variable pad_half
    lassign $device($name,poly) x0 y0 x1 y1
    expr {max(($x1 - $x0) / 2.0 + 0.06, $pad_half + 0.03) + $m1_space \
        + $stub_width / 2.0 + 0.01}
}

# Gate-side diffusion edges of a row line up, clear of the floor below
proc sa::place_row {name floor places} {
    variable rows
    variable device

    set side [dict get $rows $name side]
    set members [dict get $rows $name devices]
    if {$side eq "down"} {
        set reach 0
        foreach member $members {
            lassign $device($member,gate) gate_x0 gate_y0
            lassign $device($member,poly) poly_x0 poly_y0 poly_x1 poly_y1
            set reach [expr {max($reach, $gate_y0 - ($poly_y0 - 0.03))}]
        }
        set edge [expr {$floor + $reach}]
    } else {
        set tallest 0
        foreach member $members {
            set tallest [expr {max($tallest, [device_height $member])}]
        }
        set edge [expr {$floor + $tallest}]
    }
    foreach member $members {
        place $member [dict get $places $member] $edge
    }
}

proc sa::device_height {name} {
    variable device
    lassign $device($name,gate) gate_x0 gate_y0 gate_x1 gate_y1
    return [expr {$gate_y1 - $gate_y0}]
}

# Tap ring of contacted tap, local interconnect and metal1; an ntap ring
# also draws the n-well around it.
proc sa::draw_ring {tap x0 y0 x1 y1} {
    variable ring_width
    variable well_over

    set plus [expr {$tap eq "ptap" ? "psd" : "nsd"}]
    set cut  [expr {$tap eq "ptap" ? "psc" : "nsc"}]
    set in_x0 [expr {$x0 + $ring_width}]
    set in_y0 [expr {$y0 + $ring_width}]
    set in_x1 [expr {$x1 - $ring_width}]
    set in_y1 [expr {$y1 - $ring_width}]
    set half [expr {$ring_width / 2.0}]

    if {$tap eq "ntap"} {
        rect nwell [expr {$x0 - $well_over}] [expr {$y0 - $well_over}] \
            [expr {$x1 + $well_over}] [expr {$y1 + $well_over}]
    }
    foreach layer [list $plus li m1] {
        rect $layer $x0 $y0 $x1 $in_y0
        rect $layer $x0 $in_y1 $x1 $y1
        rect $layer $x0 $y0 $in_x0 $y1
        rect $layer $in_x1 $y0 $x1 $y1
    }

    # Keep the cuts clear of the corners, where the squares of two
    # sides would come closer than the cut spacing.
    set end 0.2
    foreach layer [list $cut mcon] {
        rect $layer [expr {$in_x0 + $end}] [expr {$y0 + $half - 0.085}] \
            [expr {$in_x1 - $end}] [expr {$y0 + $half + 0.085}]
        rect $layer [expr {$in_x0 + $end}] [expr {$y1 - $half - 0.085}] \
            [expr {$in_x1 - $end}] [expr {$y1 - $half + 0.085}]
        rect $layer [expr {$x0 + $half - 0.085}] [expr {$in_y0 + $end}] \
            [expr {$x0 + $half + 0.085}] [expr {$in_y1 - $end}]
        rect $layer [expr {$x1 - $half - 0.085}] [expr {$in_y0 + $end}] \
            [expr {$x1 - $half + 0.085}] [expr {$in_y1 - $end}]
    }
}

# ----------------------------------------------------------------------
# Connections
# ----------------------------------------------------------------------

proc sa::slot_of {index net} {
    variable slots
    if {![dict exists $slots $index]} {
        return {}
    }
    set channel [dict get $slots $index]
    set slot 0
    foreach nets [dict get $channel nets] {
        if {$net in $nets} {
            return [list $slot [lindex [dict get $channel heights] $slot]]
        }
        incr slot
    }
    return {}
}

# Index of the element next to a row on one side
proc sa::beside {row direction} {
    variable rows
    set index [dict get $rows $row index]
    set step [expr {$direction eq "up" ? 1 : -1}]
    return [expr {$index + $step}]
}

# Supply bar at an index or beyond a channel there
proc sa::bar_beyond {index direction tap} {
    variable elements
    variable bars
    set step [expr {$direction eq "up" ? 1 : -1}]
    for {set at $index} {$at >= 0 && $at < [llength $elements]} {incr at $step} {
        set kind [lindex $elements $at 0]
        if {$kind eq "bar"} {
            if {[lindex $elements $at 1] ne $tap} {
                return {}
            }
            foreach bar $bars {
                if {[lindex $bar 3] == $at} {
                    return $bar
                }
            }
        }
        if {$kind ne "channel"} {
            return {}
        }
    }
    return {}
}

proc sa::opposite {side} {
    expr {$side eq "up" ? "down" : "up"}
}

proc sa::supply_tap {net} {
    switch $net {
        vss {return ptap}
        vdd {return ntap}
    }
    return {}
}

# Where a source or drain net leaves its row: "free" on the side away
# from the gates, "gate" through the gate side, or "" for a trunk
proc sa::exit_side {net row} {
    variable rows
    set side [dict get $rows $row side]
    set free [opposite $side]
    set tap [supply_tap $net]
    foreach {direction kind} [list $free free $side gate] {
        set index [beside $row $direction]
        if {[slot_of $index $net] ne ""} {
            return $kind
        }
        if {$tap ne "" && [bar_beyond $index $direction $tap] ne ""} {
            return $kind
        }
    }
    return {}
}

proc sa::add_via {index slot net x {kind via2}} {
    variable vias
    variable pads
    dict lappend vias [list $index $slot $net] [snap $x]
    if {$kind eq "via1"} {
        dict lappend pads [list $index $slot $net] [snap $x]
    }
}

proc sa::stub {x from to} {
    variable stub_width
    set half [expr {$stub_width / 2.0}]
    rect m1 [expr {$x - $half}] $from [expr {$x + $half}] $to
}

# Run a metal1 stub from y to the track of a net in a channel, or to the
# supply bar beyond it
proc sa::reach {net x y index direction} {
    set found [slot_of $index $net]
    if {$found ne ""} {
        lassign $found slot slot_y
        stub $x $y $slot_y
        via1 $x $slot_y
        add_via $index $slot $net $x via1
        return
    }
    set bar [bar_beyond $index $direction [supply_tap $net]]
    if {$bar eq ""} {
        error "net $net has no track or bar beside its row"
    }
    lassign $bar tap y0 y1
    if {$direction eq "up"} {
        stub $x $y [expr {$y0 + 0.1}]
    } else {
        stub $x $y [expr {$y1 - 0.1}]
    }
}

proc sa::connect {} {
    variable rows
    variable device
    variable jumpers
    variable stub_width

    dict for {name info} $rows {
        set side [dict get $info side]
        set free [opposite $side]

        foreach member [dict get $info devices] {
            if {[is_dummy $member]} {
                tie_dummy $member
                continue
            }
            set net [lindex $device($member,nets) 1]
            lassign [gate_pad $member] x y
            reach $net $x $y [beside $name $side] $side
        }

        foreach group [dict get $info groups] {
            set net [lindex $group 0]
            set members [lrange $group 1 end]
            set kind [exit_side $net $name]
            lassign [lindex $members 0] first which
            lassign [stripe $first $which] x y0 y1
            lassign [diffusion $first] diff_x0 diff_y0 diff_x1 diff_y1

            set middle [expr {($y0 + $y1) / 2.0}]
            if {[llength $members] > 1} {
                lassign [lindex $members 1] second
                lassign [stripe $second w] right
                set left $x
                set x [expr {($left + $right) / 2.0}]
                if {$kind eq "gate" && $side eq "down" || \
                        $kind eq "free" && $side eq "up"} {
                    set middle [expr {$y0 + 0.115}]
                } else {
                    set middle [expr {$y1 - 0.115}]
                }
                rect m1 $left [expr {$middle - 0.115}] $right [expr {$middle + 0.115}]
            } elseif {$kind eq "gate"} {
                lassign [gate_pad $first] gate_x
                set need [clear_of_pad $first]
                if {abs($x - $gate_x) < $need} {
                    set x [expr {$x < $gate_x ? $gate_x - $need : $gate_x + $need}]
                }
            }

            switch $kind {
                free {reach $net $x $middle [beside $name $free] $free}
                gate {reach $net $x $middle [beside $name $side] $side}
                default {
                    if {[llength $members] > 1} {
                        error "jumper of $net on a shared stripe is not supported"
                    }
                    dict lappend jumpers $net [list $x $middle]
                }
            }
        }
    }
}

# Cover a dummy with metal1 out to the nearer side of the tap ring
proc sa::tie_dummy {name} {
    variable width

    set half 0.115
    lassign [stripe $name w] west_x y0 y1
    lassign [stripe $name e] east_x
    lassign [gate_pad $name] gate_x gate_y half_x half_y
    set bottom [expr {min($y0, $gate_y - $half_y)}]
    set top    [expr {max($y1, $gate_y + $half_y)}]
    if {$gate_x < $width / 2.0} {
        rect m1 0 $bottom [expr {$east_x + $half}] $top
    } else {
        rect m1 [expr {$west_x - $half}] $bottom $width $top
    }
}

# Metal3 trunks join the tracks of a net in different channels and the
# stripes of its devices that no track reaches.  A trunk stands on the
# stripe or terminal of its anchor device, or at an offset in um from
# the middle of the cell.
proc sa::route {anchors} {
    variable vias
    variable device
    variable width
    variable jumpers
    variable trunk_width
    variable trunk_pitch
    variable segments

    set spans [dict create]
    dict for {key positions} $vias {
        lassign $key index slot net
        dict lappend spans $net [list $index $slot]
    }

    set placed {}
    foreach {net anchor} $anchors {
        if {[string is double -strict $anchor]} {
            set x [expr {$width / 2.0 + $anchor}]
        } else {
            set x {}
            foreach which {w g e} terminal_net $device($anchor,nets) {
                if {$terminal_net ne $net || $x ne ""} continue
                if {$which eq "g"} {
                    set x [lindex [gate_pad $anchor] 0]
                } else {
                    set x [lindex [stripe $anchor $which] 0]
                }
            }
            if {$x eq ""} {
                error "anchor $anchor of the $net trunk is not on $net"
            }
        }
        set x [snap $x]
        foreach {other other_x} $placed {
            if {abs($x - $other_x) < $trunk_pitch} {
                error "trunks of $other and $net are too close"
            }
        }
        lappend placed $net $x

        set heights {}
        if {[dict exists $spans $net]} {
            foreach place [lsort -unique [dict get $spans $net]] {
                lassign $place index slot
                lassign [slot_of $index $net] slot_number slot_y
                lappend heights $slot_y
                via2 $x $slot_y
                add_via $index $slot $net $x
            }
        }
        if {[dict exists $jumpers $net]} {
            foreach point [dict get $jumpers $net] {
                lassign $point point_x point_y
                if {abs($point_x - $x) > 0.001} {
                    error "stripe of $net at $point_x is off its trunk at $x"
                }
                via1 $x $point_y y
                via2 $x $point_y
                lappend heights $point_y
            }
            dict unset jumpers $net
        }
        if {[llength $heights] < 2} {
            error "trunk of $net joins fewer than two places"
        }
        set heights [lsort -real $heights]
        set y0 [expr {[lindex $heights 0] - 0.165}]
        set y1 [expr {[lindex $heights end] + 0.165}]
        rect m3 [expr {$x - $trunk_width / 2.0}] $y0 [expr {$x + $trunk_width / 2.0}] $y1
        dict lappend segments $net [list m3 [expr {$x - $trunk_width / 2.0}] $y0 \
            [expr {$x + $trunk_width / 2.0}] $y1]
    }
    dict for {net points} $jumpers {
        if {[llength $points] > 1} {
            error "net $net has stripes that no track or trunk joins"
        }
    }
    draw_tracks
}

proc sa::draw_tracks {} {
    variable vias
    variable pads
    variable slots
    variable segments
    variable track_width

    # Join via pads of one slot that stand closer than the metal spacing,
    # which would otherwise leave a notch.  Pads of two nets only come
    # that close where their tracks meet and short them anyway.
    set stacks [dict create]
    dict for {key positions} $pads {
        lassign $key index slot net
        dict lappend stacks [list $index $slot m1] {*}$positions
    }
    dict for {key positions} $vias {
        lassign $key index slot net
        dict lappend stacks [list $index $slot m2] {*}$positions
    }
    dict for {key positions} $stacks {
        lassign $key index slot layer
        set y [lindex [dict get $slots $index heights] $slot]
        set positions [lsort -real -unique $positions]
        foreach left [lrange $positions 0 end-1] right [lrange $positions 1 end] {
            if {$right - $left < 0.46} {
                rect $layer $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
            }
        }
    }

    set lanes [dict create]
    dict for {key positions} $vias {
        lassign $key index slot net
        set positions [lsort -real $positions]
        set x0 [expr {[lindex $positions 0] - 0.16}]
        set x1 [expr {[lindex $positions end] + 0.16}]
        dict lappend lanes [list $index $slot] [list $x0 $x1 $net $positions]
    }
    # Tracks that meet are drawn and reported rather than refused, so that
    # LVS names the shorted nets.
    dict for {lane pieces} $lanes {
        lassign $lane index slot
        set y [lindex [dict get $slots $index heights] $slot]
        set previous {}
        foreach piece [lsort -real -index 0 $pieces] {
            lassign $piece x0 x1 net positions
            if {$previous ne "" && $x0 - [lindex $previous 1] < 0.14} {
                puts stderr "sa_layout: warning: tracks of [lindex $previous 2]\
                    and $net meet in channel $index and are shorted"
            }
            set previous $piece
            set half [expr {$track_width / 2.0}]
            rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            dict lappend segments $net [list m2 $x0 [expr {$y - $half}] \
                $x1 [expr {$y + $half}]]
        }
    }
}

# ----------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------

# Supplies are labelled on their tap ring, other ports on their longest
# track or trunk, or else on the stripe of their one device
proc sa::ports {names} {
    variable segments
    variable bars
    variable width
    variable ring_width
    variable rows
    variable device

    set number 0
    foreach net $names {
        incr number
        set found {}
        set tap [supply_tap $net]
        if {$tap ne ""} {
            foreach bar $bars {
                lassign $bar kind y0 y1
                if {$kind eq $tap && $found eq ""} {
                    set found [list m1 $ring_width $y0 \
                        [expr {$width - $ring_width}] $y1]
                }
            }
        } elseif {[dict exists $segments $net]} {
            set longest -1
            foreach piece [dict get $segments $net] {
                lassign $piece layer x0 y0 x1 y1
                set length [expr {max($x1 - $x0, $y1 - $y0)}]
                if {$length > $longest} {
                    set longest $length
                    set found $piece
                }
            }
        } else {
            dict for {name info} $rows {
                foreach member [dict get $info devices] {
                    foreach which {w e} index {0 2} {
                        if {[lindex $device($member,nets) $index] eq $net \
                                && $found eq ""} {
                            lassign [stripe $member $which] x y0 y1
                            set found [list m1 [expr {$x - 0.115}] $y0 \
                                [expr {$x + 0.115}] $y1]
                            rect m1 {*}[lrange $found 1 end]
                        }
                    }
                }
            }
        }
        if {$found eq ""} {
            error "port $net has no metal to carry its label"
        }
        lassign $found layer x0 y0 x1 y1
        box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
        label $net c $layer
        port make $number
    }
}

proc sa::finish {path} {
    variable cell_name
    select top cell
    lassign [box values] x0 y0 x1 y1
    set area [expr {[magic::i2u [expr {$x1 - $x0}]] * \
        [magic::i2u [expr {$y1 - $y0}]]}]
    puts [format "sa_layout: %s is %.3f x %.3f um, %.1f um2" \
        $cell_name [magic::i2u [expr {$x1 - $x0}]] \
        [magic::i2u [expr {$y1 - $y0}]] $area]
    gds write $path
}
