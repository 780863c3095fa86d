# ----------------------------------------------------------------------
# sa_column_layout.tcl    Layout of the two-column read-path slice
# ----------------------------------------------------------------------
# The slice is built from the signed-off GDS of its cells, stacked at the
# pitch of two bit cells (2.94 um), from the bottom up: the amplifier,
# turned over left to right so that its bl input lies under the mux's
# mbl; the 2:1 mux; the two precharge stages side by side; and four rows
# of two bit cells, the first and third rows turned over top to bottom
# so that n-wells and p-taps abut.
#
# The supplies are joined here, since each cell has its own rails:
#   vss  the bit cells' metal2 vss lines, a metal3 strap across the first
#        row, and a metal3 line down the slice's axis to the mux's vss
#        rail and the amplifier's vss bar
#   vdd  metal2 lines on the slice's axis and edges through the
#        precharge rail and every vdd rail of the array, the edge lines
#        on down to the mux's n-tap rail, and two metal3 lines from that
#        rail to the amplifier's top rail
# Places on the cells are read from their port labels, so a cell that
# grows with its sizes moves the rest.

set root $env(ROOT)
set cell $env(CELL)
set gds $root/build/gds/$cell.gds
if {[info exists env(GDS)]} {
    set gds $env(GDS)
}
set children {sa_latch sram_6t sa_precharge sa_colmux}
set child_gds {}
foreach child $children {
    set path $root/build/gds/$child.gds
    if {[info exists env(GDS_[string toupper $child])]} {
        set path $env(GDS_[string toupper $child])
    }
    dict set child_gds $child $path
}
file delete -force $gds

if {[catch {

# ----------------------------------------------------------------------
# Places, um
# ----------------------------------------------------------------------

set pitch        2.94    ;# two bit cells
set column       1.47    ;# one bit cell
set axis         1.47    ;# the slice's axis
set gap          0.5     ;# amplifier's top tap to the mux's bottom tap
set m2_half      0.07

# Bit cell places of its column lines and its vss line, as drawn there
set x_bl         0.345
set x_vss        0.735
set x_blb        1.125

proc snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

# Magic's internal unit, in um
proc um {internal} {
    expr {$internal * [cif scale out]}
}

# Centre of a port label of a cell, in the cell's own frame
proc label_at {child name} {
    load $child
    set nowhere {-7 -7 -7 -7}
    box values {*}$nowhere
    findlabel $name
    if {[box values] eq $nowhere} {
        error "$child has no label $name"
    }
    lassign [box values] x0 y0 x1 y1
    list [expr {[um [expr {$x0 + $x1}]] / 2.0}] [expr {[um [expr {$y0 + $y1}]] / 2.0}]
}

# Bounding box of a cell, in its own frame
proc extent {child} {
    load $child
    select top cell
    lassign [box values] x0 y0 x1 y1
    list [um $x0] [um $y0] [um $x1] [um $y1]
}

# Instance of a cell with its origin at x y of the slice
proc place {child x y {orientation 0}} {
    box values 0 0 0 0
    getcell $child child 0 0 parent [snap $x]um [snap $y]um $orientation
}

# Stacked contacts from a layer up to metal3, at x y: mcon from li when
# from is li, via1 from metal1, via2 from metal2
proc stack {from x y} {
    if {$from eq "li"} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    if {$from in {li m1}} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# via1 from a metal1 rail to a metal2 line at x y
proc via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# ----------------------------------------------------------------------
# Cells and what the slice reads from them
# ----------------------------------------------------------------------

foreach child $children {
    set path [dict get $child_gds $child]
    if {![file readable $path]} {
        error "no GDS of $child at $path; build the cell first"
    }
    gds read $path
}

lassign [label_at sa_latch vdd]  - latch_vdd_y
lassign [label_at sa_latch vss]  - latch_vss_y
lassign [label_at sa_latch bl]   latch_bl_x -
lassign [label_at sa_colmux vss] - mux_vss_y
lassign [label_at sa_colmux vdd] - mux_vdd_y
lassign [label_at sa_colmux mbl] mux_mbl_x -
lassign [label_at sa_colmux mblb] mux_mblb_x -
lassign [label_at sa_precharge vdd] - pre_vdd_y
lassign [label_at sa_precharge pre_b] - pre_b_y
lassign [label_at sram_6t vdd] - cell_vdd_y
lassign [label_at sram_6t wl] - cell_wl_y
lassign [extent sa_colmux] - - - mux_height
lassign [extent sa_precharge] - - - pre_height
lassign [extent sram_6t] - - - cell_height

# Each tap bar is 0.29 um tall, its label at its middle
set latch_top   [expr {$latch_vdd_y + 0.145}]
set mux_y       [expr {$latch_top + $gap}]
set pre_y       [expr {$mux_y + $mux_height}]
set array_y     [expr {$pre_y + $pre_height}]

load $cell
box values 0 0 0 0

# The amplifier turned over: its bl (at +x) comes to the left of the axis
place sa_latch $axis 0 h
set x_mbl_in  [expr {$axis - $latch_bl_x}]
set x_mblb_in [expr {$axis + $latch_bl_x}]

place sa_colmux 0 $mux_y
foreach column_index {0 1} {
    set x [expr {$column_index * $column}]
    place sa_precharge $x $pre_y
    foreach row {0 1 2 3} {
        set base [expr {$array_y + $row * $cell_height}]
        if {$row % 2 == 0} {
            place sram_6t $x [expr {$base + $cell_height}] v
        } else {
            place sram_6t $x $base
        }
    }
}
load $cell

# Rails of the array, y of their middles, and the word lines
set array_vdd {}
set wl_y {}
foreach row {0 1 2 3} {
    set base [expr {$array_y + $row * $cell_height}]
    if {$row % 2 == 0} {
        lappend array_vdd [expr {$base + $cell_height - $cell_vdd_y}]
        lappend wl_y [expr {$base + $cell_height - $cell_wl_y}]
    } else {
        lappend array_vdd [expr {$base + $cell_vdd_y}]
        lappend wl_y [expr {$base + $cell_wl_y}]
    }
}
set array_top [expr {$array_y + 4 * $cell_height}]

# ----------------------------------------------------------------------
# Muxed pair, mux to amplifier
# ----------------------------------------------------------------------

foreach from [list $mux_mbl_x $mux_mblb_x] to [list $x_mbl_in $x_mblb_in] {
    rect m2 [expr {min($from, $to) - $m2_half}] $latch_top [expr {max($from, $to) + $m2_half}] $mux_y
}

# ----------------------------------------------------------------------
# vss
# ----------------------------------------------------------------------

# Strap across the first row, on the bit cells' vss lines where they
# run plain between the column lines
set y_strap [expr {$array_y + $cell_height - 3.2}]
foreach x [list $x_vss [expr {$column + $x_vss}]] {
    rect via2 [expr {$x - 0.14}] [expr {$y_strap - 0.14}] [expr {$x + 0.14}] [expr {$y_strap + 0.14}]
    rect m2 [expr {$x - 0.14}] [expr {$y_strap - 0.185}] [expr {$x + 0.14}] [expr {$y_strap + 0.185}]
}
rect m3 [expr {$x_vss - 0.165}] [expr {$y_strap - 0.165}] [expr {$column + $x_vss + 0.165}] [expr {$y_strap + 0.165}]

# Down the axis to the mux's rail and the amplifier's vss bar
stack m1 $axis [expr {$mux_y + $mux_vss_y}]
stack li $axis $latch_vss_y
rect m3 [expr {$axis - 0.165}] $latch_vss_y [expr {$axis + 0.165}] $y_strap

# ----------------------------------------------------------------------
# vdd
# ----------------------------------------------------------------------

# Lines on the axis and on both edges through the precharge rail and
# every rail of the array.  Each column line then has one vdd line
# beside it (bl0 and blb1 the edge lines, blb0 and bl1 the axis line),
# so the four carry the same wiring to vdd.  The edge lines are shared
# with the neighbouring slices, as the amplifier's ring sides are, and
# go on down through the mux's routing band to its n-tap rail.
set y_pre_rail [expr {$pre_y + $pre_vdd_y}]
set y_mux_rail [expr {$mux_y + $mux_vdd_y}]
foreach x [list 0 $axis $pitch] {
    set bottom [expr {$x == $axis ? $y_pre_rail : $y_mux_rail}]
    rect m2 [expr {$x - $m2_half}] [expr {$bottom - 0.16}] [expr {$x + $m2_half}] [expr {[lindex $array_vdd end] + 0.16}]
    foreach y [lsort -unique -real [list $bottom $y_pre_rail {*}$array_vdd]] {
        via $x $y
    }
}

# Two metal3 lines from the mux's n-tap rail, over the muxed pair, then
# across the gap to the amplifier's top rail outside its inputs.  They
# stop at the n-tap rail because above it the routing band's spare
# track would lie under only one of them.
set y_jog [expr {($latch_top + $mux_y) / 2.0}]
set latch_vdd_x 1.13
foreach x [list $x_vss [expr {$column + $x_vss}]] \
        x_latch [list [expr {$axis - $latch_vdd_x}] [expr {$axis + $latch_vdd_x}]] {
    stack m1 $x $y_mux_rail
    stack m1 $x_latch $latch_vdd_y
    rect m3 [expr {$x - 0.165}] $y_jog [expr {$x + 0.165}] $y_mux_rail
    rect m3 [expr {min($x, $x_latch) - 0.165}] [expr {$y_jog - 0.165}] [expr {max($x, $x_latch) + 0.165}] [expr {$y_jog + 0.165}]
    rect m3 [expr {$x_latch - 0.165}] $latch_vdd_y [expr {$x_latch + 0.165}] $y_jog
}

# ----------------------------------------------------------------------
# Ports, each on a piece of its layer drawn in the slice over the cell's
# ----------------------------------------------------------------------

lassign [label_at sa_colmux sel0] - sel0_y
lassign [label_at sa_colmux sel1] - sel1_y
lassign [label_at sa_colmux sel_b0] - sel_b0_y
lassign [label_at sa_colmux sel_b1] - sel_b1_y
lassign [label_at sa_latch sae] sae_x sae_y
lassign [label_at sa_latch dout] dout_x dout_y
load $cell

set ports {}
foreach index {0 1} {
    set x0 [expr {$index * $column}]
    lappend ports bl$index  m2 [expr {$x0 + $x_bl}] [expr {$array_top - 0.15}]
    lappend ports blb$index m2 [expr {$x0 + $x_blb}] [expr {$array_top - 0.15}]
}
lappend ports mbl m2 $x_mbl_in [expr {$latch_top + $gap / 2.0}]
lappend ports mblb m2 $x_mblb_in [expr {$latch_top + $gap / 2.0}]
foreach row {0 1 2 3} {
    lappend ports wl$row m1 0.1 [lindex $wl_y $row]
}
lappend ports pre_b m1 0.1 [expr {$pre_y + $pre_b_y}]
foreach name {sel0 sel1 sel_b0 sel_b1} {
    lappend ports $name m1 0.1 [expr {$mux_y + [set ${name}_y]}]
}
lappend ports sae m3 [expr {$axis - $sae_x}] $sae_y
lappend ports dout m1 [expr {$axis - $dout_x}] $dout_y
lappend ports doutb m1 [expr {$axis + $dout_x}] $dout_y
lappend ports vdd m1 [expr {$axis + 0.4}] $y_pre_rail
lappend ports vss m1 [expr {$axis + 0.4}] [expr {$mux_y + $mux_vss_y}]

set number 0
foreach {name layer x y} $ports {
    set half [expr {$layer eq "m3" ? 0.15 : 0.07}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [snap [expr {$x - $half}]]um [snap [expr {$y - $half}]]um \
        [snap [expr {$x + $half}]]um [snap [expr {$y + $half}]]um
    label $name c $layer
    port make [incr number]
}

select top cell
gds write $gds

} message]} {
    puts stderr "sa_column_layout: $message"
    puts stderr $errorInfo
    exit 1
}

quit -noprompt
