# ----------------------------------------------------------------------
# sa_layout.tcl    Shared layout procedures
# ----------------------------------------------------------------------
# Lengths are in um.  Each device is its own generator instance, and rows
# of devices are joined by metal2 tracks and metal3 trunks.

namespace eval sa {
    variable grid          0.005
    variable ring_width    0.29
    variable ring_space    0.27
    variable well_gap      0.20
    variable well_over     0.18
    variable diff_space    0.27
    variable stripe_width  0.23
    variable track_width   0.28
    variable track_pitch   0.42
    variable track_margin  0.27
    variable trunk_width   0.33
    variable trunk_pitch   0.63

    variable device
    variable generated 0
    variable rows     [dict create]
    variable row      {}
    variable elements {}
    variable width    0
    variable bars     {}
    variable slots    [dict create]
    variable vias     [dict create]
    variable pads     [dict create]
    variable segments [dict create]
}

# ----------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------

proc sa::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc sa::rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc sa::center_rect {layer x y half_x half_y} {
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc sa::via1 {x y} {
    center_rect m1   $x $y 0.16 0.13
    center_rect m2   $x $y 0.16 0.13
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

proc sa::begin {cell} {
    variable cell_name $cell
    drc off
    load $cell
    box values 0 0 0 0
}

# A row places its gates on one side (up or down) and its sources and
# drains on the other.  A rail net is tied over the devices on metal2.
proc sa::row {name side {rail {}}} {
    variable rows
    variable row
    dict set rows $name [dict create side $side rail $rail devices {}]
    set row $name
}

# Nets are given as {drain gate source}, the drain being the west side.
proc sa::device {name type width length nets} {
    variable rows
    variable row
    variable device

    set side [dict get $rows $row side]
    if {$side eq "up"} {
        set top 1
        set bottom 0
    } else {
        set top 0
        set bottom 1
    }
    # Generate each device at its own spot, because Magic refuses a second
    # instance of the same cell on top of the first.
    variable generated
    set spot [snap [expr {-20.0 * [incr generated]}]]
    box values ${spot}um -100um ${spot}um -100um
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name \
        w [snap $width] l [snap $length] nf 1 guard 0 topc $top botc $bottom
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

# Device geometry in the coordinates of the generated cell
proc sa::probe {name} {
    variable device

    set type $device($name,type)
    set diffusion [string index $type 0]diff
    set contact   [string index $type 0]dc
    pushstack [instance list celldef $name]
    select top cell
    set device($name,bounds) {}
    foreach value [box values] {
        lappend device($name,bounds) [magic::i2u $value]
    }
    set device($name,gate)    [extent $type]
    set device($name,diff)    [extent $diffusion]
    set device($name,contact) [extent $contact]
    set device($name,poly)    [extent pc]
    popstack
}

proc sa::row_width {name} {
    variable rows
    variable device
    variable diff_space

    set total [expr {-$diff_space}]
    foreach member [dict get $rows $name devices] {
        set total [expr {$total + [diff_width $member] + $diff_space}]
    }
    return $total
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

# Placed terminal geometry: {x y0 y1} of a source or drain stripe, or
# {x y} of the gate contact
proc sa::terminal {name which} {
    variable device

    lassign $device($name,shift) shift_x shift_y
    lassign $device($name,gate) gate_x0 gate_y0 gate_x1 gate_y1
    lassign $device($name,contact) contact_x0 contact_y0 contact_x1 contact_y1
    lassign $device($name,poly) poly_x0 poly_y0 poly_x1 poly_y1
    set y0 [expr {$gate_y0 + $shift_y}]
    set y1 [expr {$gate_y1 + $shift_y}]
    switch $which {
        d {return [list [expr {$contact_x0 + 0.085 + $shift_x}] $y0 $y1]}
        s {return [list [expr {$contact_x1 - 0.085 + $shift_x}] $y0 $y1]}
        g {return [list [expr {($poly_x0 + $poly_x1) / 2.0 + $shift_x}] \
                       [expr {($poly_y0 + $poly_y1) / 2.0 + $shift_y}]]}
    }
}

# Distance from the gate-side diffusion edge to the gate contact centre
proc sa::contact_offset {name} {
    variable device
    lassign $device($name,gate) gate_x0 gate_y0 gate_x1 gate_y1
    lassign $device($name,poly) poly_x0 poly_y0 poly_x1 poly_y1
    set centre [expr {($poly_y0 + $poly_y1) / 2.0}]
    return [expr {max($gate_y0 - $centre, $centre - $gate_y1)}]
}

proc sa::device_width {name} {
    variable device
    lassign $device($name,gate) gate_x0 gate_y0 gate_x1 gate_y1
    return [expr {$gate_y1 - $gate_y0}]
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------

# Elements, from the bottom up:
#   {bar ptap|ntap}     tap ring edge, the second bar of a kind closes it
#   {channel SLOT ...}  metal2 tracks, each slot a list of nets
#   {row NAME}          a row made by sa::row and sa::device
proc sa::stack {list} {
    variable elements $list
    variable rows
    variable width
    variable bars
    variable slots
    variable ring_width
    variable ring_space
    variable well_gap
    variable well_over
    variable track_pitch
    variable track_margin

    set widest 0
    dict for {name info} $rows {
        set widest [expr {max($widest, [row_width $name])}]
    }
    set width [snap [expr {$widest + 2 * ($ring_width + $ring_space)}]]
    set centre [expr {$width / 2.0}]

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
                    bar {set y0 [expr {$level + $well_gap + $well_over}]}
                    default {set y0 [expr {$tap eq "ntap" ? $well_over : 0}]}
                }
                set y1 [expr {$y0 + $ring_width}]
                if {[dict exists $open $tap]} {
                    lappend rings [list $tap [dict get $open $tap] $y1]
                    dict unset open $tap
                } else {
                    dict set open $tap $y0
                }
                lappend bars [list $tap $y0 $y1]
                set level $y1
            }
            channel {
                switch [lindex $previous 0] {
                    bar {set first [expr {$level + $track_margin}]}
                    row {set first $level}
                    default {error "a channel must follow a bar or a row"}
                }
                set count [expr {[llength $element] - 1}]
                set heights {}
                for {set slot 0} {$slot < $count} {incr slot} {
                    lappend heights [snap [expr {$first + $slot * $track_pitch}]]
                }
                dict set slots $index [dict create \
                    heights $heights nets [lrange $element 1 end]]
                set level [lindex $heights end]
            }
            row {
                if {[lindex $previous 0] ne "channel"} {
                    error "a row must follow a channel"
                }
                set name [lindex $element 1]
                dict set rows $name index $index
                set level [place_row $name $level $centre]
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

# Place one row above a channel whose top slot is at y; return the
# level that the next channel starts from.
proc sa::place_row {name y centre} {
    variable rows
    variable diff_space

    set side [dict get $rows $name side]
    set members [dict get $rows $name devices]
    set x [expr {$centre - [row_width $name] / 2.0}]

    if {$side eq "down"} {
        set top 0
        foreach member $members {
            set edge [expr {$y + [contact_offset $member]}]
            place $member $x $edge
            set top [expr {max($top, $edge + [device_width $member])}]
            set x [expr {$x + [diff_width $member] + $diff_space}]
        }
        return [expr {$top + 0.13}]
    }

    set tallest 0
    foreach member $members {
        set tallest [expr {max($tallest, [device_width $member])}]
    }
    set edge [expr {$y + 0.13 + $tallest}]
    set level 0
    foreach member $members {
        place $member $x $edge
        set level [expr {max($level, $edge + [contact_offset $member])}]
        set x [expr {$x + [diff_width $member] + $diff_space}]
    }
    return $level
}

proc sa::diff_width {name} {
    variable device
    lassign $device($name,diff) x0 y0 x1 y1
    return [expr {$x1 - $x0}]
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
    set channel [dict get $slots $index]
    set slot 0
    foreach nets [dict get $channel nets] {
        if {$net in $nets} {
            return [list $slot [lindex [dict get $channel heights] $slot]]
        }
        incr slot
    }
    error "net $net has no track in channel $index"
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
    variable stripe_width
    set half [expr {$stripe_width / 2.0}]
    rect m1 [expr {$x - $half}] [expr {min($from, $to)}] \
        [expr {$x + $half}] [expr {max($from, $to)}]
}

# Tie every device terminal of every row to its track or rail
proc sa::connect {} {
    variable rows
    variable device
    variable width
    variable ring_width

    dict for {name info} $rows {
        set side    [dict get $info side]
        set rail    [dict get $info rail]
        set index   [dict get $info index]
        set members [dict get $info devices]
        if {$side eq "down"} {
            set gate_channel  [expr {$index - 1}]
            set drain_channel [expr {$index + 1}]
        } else {
            set gate_channel  [expr {$index + 1}]
            set drain_channel [expr {$index - 1}]
        }

        if {$rail ne ""} {
            set shortest 1e9
            foreach member $members {
                set shortest [expr {min($shortest, [device_width $member])}]
            }
            lassign [terminal [lindex $members 0] d] x y0 y1
            if {$side eq "down"} {
                set rail_y [expr {$y0 + $shortest / 2.0}]
            } else {
                set rail_y [expr {$y1 - $shortest / 2.0}]
            }
            set half [expr {$ring_width / 2.0}]
            rect m2 $half [expr {$rail_y - 0.14}] \
                [expr {$width - $half}] [expr {$rail_y + 0.14}]
            via1 $half $rail_y
            via1 [expr {$width - $half}] $rail_y
        }

        foreach member $members {
            lassign $device($member,nets) drain gate source
            if {$drain eq "vss" && $gate eq "vss" && $source eq "vss" \
                    && $rail eq ""} {
                if {$member eq [lindex $members 0]} {
                    tie_dummy $member 1
                } elseif {$member eq [lindex $members end]} {
                    tie_dummy $member 0
                } else {
                    error "dummy $member is not at an end of row $name"
                }
                continue
            }
            foreach which {d g s} net [list $drain $gate $source] {
                if {$which eq "g"} {
                    lassign [terminal $member g] x y
                    lassign [slot_of $gate_channel $net] slot slot_y
                    stub $x $y $slot_y
                    via1 $x $slot_y
                    add_via $gate_channel $slot $net $x via1
                    continue
                }
                lassign [terminal $member $which] x y0 y1
                if {$net eq $rail} {
                    via1 $x $rail_y
                    continue
                }
                lassign [slot_of $drain_channel $net] slot slot_y
                set end [expr {$side eq "down" ? $y1 : $y0}]
                stub $x $end $slot_y
                via1 $x $slot_y
                add_via $drain_channel $slot $net $x via1
            }
        }
    }
}

# Cover a dummy at the end of a row with metal1 out to the tap ring
proc sa::tie_dummy {name west} {
    variable width
    variable stripe_width

    set half [expr {$stripe_width / 2.0}]
    lassign [terminal $name d] drain_x y0 y1
    lassign [terminal $name s] source_x
    lassign [terminal $name g] gate_x gate_y
    set bottom [expr {min($y0, $gate_y - 0.115)}]
    set top    [expr {max($y1, $gate_y + 0.115)}]
    if {$west} {
        rect m1 0 $bottom [expr {$source_x + $half}] $top
    } else {
        rect m1 [expr {$drain_x - $half}] $bottom $width $top
    }
}

# Metal3 trunks join the tracks of a net in different channels.  Each
# trunk stands on the terminal of its anchor device, where the two vias
# stack; a trunk without an anchor goes midway between its neighbours.
proc sa::route {anchors} {
    variable vias
    variable device
    variable width
    variable trunk_width
    variable trunk_pitch

    set spans [dict create]
    dict for {key positions} $vias {
        lassign $key index slot net
        dict lappend spans $net [list $index $slot]
    }

    set places {}
    foreach {net anchor} $anchors {
        if {![dict exists $spans $net]} {
            error "trunk net $net has no tracks"
        }
        set x {}
        if {$anchor ne ""} {
            foreach which {d g s} terminal_net $device($anchor,nets) {
                if {$terminal_net eq $net && $x eq ""} {
                    set x [lindex [terminal $anchor $which] 0]
                }
            }
            if {$x eq ""} {
                error "anchor $anchor of the $net trunk is not on $net"
            }
        }
        lappend places $x
    }
    set count [llength $places]
    for {set number 0} {$number < $count} {incr number} {
        if {[lindex $places $number] ne ""} continue
        set before 0
        set after $width
        for {set other [expr {$number - 1}]} {$other >= 0} {incr other -1} {
            if {[lindex $places $other] ne ""} {
                set before [lindex $places $other]
                break
            }
        }
        for {set other [expr {$number + 1}]} {$other < $count} {incr other} {
            if {[lindex $places $other] ne ""} {
                set after [lindex $places $other]
                break
            }
        }
        lset places $number [expr {($before + $after) / 2.0}]
    }

    set placed {}
    foreach {net anchor} $anchors x $places {
        set x [snap $x]
        foreach {other other_x} $placed {
            if {abs($x - $other_x) < $trunk_pitch} {
                error "trunks of $other and $net are too close"
            }
        }
        lappend placed $net $x

        set heights {}
        foreach place [dict get $spans $net] {
            lassign $place index slot
            lassign [slot_of $index $net] slot_number slot_y
            lappend heights $slot_y
            via2 $x $slot_y
            add_via $index $slot $net $x
        }
        set heights [lsort -real $heights]
        rect m3 [expr {$x - $trunk_width / 2.0}] \
            [expr {[lindex $heights 0] - 0.165}] \
            [expr {$x + $trunk_width / 2.0}] \
            [expr {[lindex $heights end] + 0.165}]
    }
    draw_tracks
}

proc sa::draw_tracks {} {
    variable vias
    variable pads
    variable slots
    variable segments
    variable track_width

    # Join metal1 via pads of one net that stand closer than the metal1
    # spacing, which would otherwise leave a notch.
    dict for {key positions} $pads {
        lassign $key index slot net
        set y [lindex [dict get $slots $index heights] $slot]
        set positions [lsort -real $positions]
        foreach left [lrange $positions 0 end-1] right [lrange $positions 1 end] {
            if {$right - $left < 0.46} {
                rect m1 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
            }
        }
    }

    set lanes [dict create]
    dict for {key positions} $vias {
        lassign $key index slot net
        set positions [lsort -real $positions]
        set x0 [expr {[lindex $positions 0] - 0.185}]
        set x1 [expr {[lindex $positions end] + 0.185}]
        dict lappend lanes [list $index $slot] [list $x0 $x1 $net]
    }
    # Tracks that meet are drawn and reported rather than refused, so that
    # LVS names the shorted nets.
    dict for {lane pieces} $lanes {
        lassign $lane index slot
        set y [lindex [dict get $slots $index heights] $slot]
        set previous {}
        foreach piece [lsort -real -index 0 $pieces] {
            lassign $piece x0 x1 net
            if {$previous ne "" && $x0 - [lindex $previous 1] < 0.14} {
                puts stderr "sa_layout: warning: tracks of [lindex $previous 2]\
                    and $net meet in channel $index and are shorted"
            }
            set previous $piece
            set half [expr {$track_width / 2.0}]
            rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            dict lappend segments $net [list $x0 [expr {$y - $half}] \
                $x1 [expr {$y + $half}]]
        }
    }
}

# ----------------------------------------------------------------------
# Ports and output
# ----------------------------------------------------------------------

# Label each port on metal, on the tap ring for the supplies and on the
# longest metal2 track otherwise
proc sa::ports {names} {
    variable segments
    variable bars
    variable width
    variable ring_width

    set number 0
    foreach net $names {
        incr number
        set supply [dict create vss ptap vdd ntap]
        if {[dict exists $supply $net]} {
            set found {}
            foreach bar $bars {
                lassign $bar tap y0 y1
                if {$tap eq [dict get $supply $net] && $found eq ""} {
                    set found [list m1 $ring_width $y0 \
                        [expr {$width - $ring_width}] $y1]
                }
            }
        } else {
            if {![dict exists $segments $net]} {
                error "port $net has no track"
            }
            set found {}
            set longest -1
            foreach piece [dict get $segments $net] {
                lassign $piece x0 y0 x1 y1
                if {$x1 - $x0 > $longest} {
                    set longest [expr {$x1 - $x0}]
                    set found [list m2 $x0 $y0 $x1 $y1]
                }
            }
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
