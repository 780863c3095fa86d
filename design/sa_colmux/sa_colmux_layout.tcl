# ----------------------------------------------------------------------
# sa_colmux_layout.tcl    Layout of the 2:1 column mux
# ----------------------------------------------------------------------
# Two columns wide.  The column lines come in on metal2 at the top at
# the bit cell's places, the muxed pair leaves on metal2 at the bottom
# under the amplifier's inputs.  The NMOS gates stand in one row and the
# PMOS gates in a second, each row as two islands that share the muxed
# line between the two columns' devices.  bl1 and blb0 swap places in a
# routing band above the rows, bl1 through a spare track.

set root $env(ROOT)
set cell $env(CELL)
set sizes $root/design/$cell/$cell.sizes.tcl
if {[info exists env(SIZES)]} {
    set sizes $env(SIZES)
}
set gds $root/build/gds/$cell.gds
if {[info exists env(GDS)]} {
    set gds $env(GDS)
}
file delete -force $gds

if {[catch {

source $root/checks/device_rules.tcl
source $sizes
foreach {type name width} [list nfet w_mux_n $w_mux_n pfet w_mux_p $w_mux_p] {
    foreach {key value} [list W $width L $l_mux] {
        set problem [device_rules::problem sky130_fd_pr__${type}_01v8 $key $value]
        if {$problem ne ""} {
            error "$sizes: $name: $problem"
        }
    }
}

# ----------------------------------------------------------------------
# Places, um
# ----------------------------------------------------------------------

set width        2.94    ;# two bit cells
set half         0.085
set column       0.28
set column_end   0.285
set endcap       0.13
set tap_height   0.29
set m2_half      0.07

# Tracks: the column lines of the bit cells at the top, the columns of
# the islands below, and a spare track for the swap
set x_bl0_line   0.345
set x_blb0_line  1.125
set x_bl1_line   1.815
set x_blb1_line  2.595
set x_spare      2.235

proc snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

# via1 with its pads, long along the metal1 jumper and the metal2 track
proc via {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# mcon and via1 stacked beside each other over a column's li: the via
# stands on the track, the mcon on the cut
proc contact_to_track {x_cut x_track y} {
    rect li [expr {min($x_cut, $x_track) - 0.085}] [expr {$y - 0.085}] \
        [expr {max($x_cut, $x_track) + 0.085}] [expr {$y + 0.085}]
    rect mcon [expr {$x_track - 0.085}] [expr {$y - 0.085}] [expr {$x_track + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x_track - 0.13}] [expr {$y - 0.16}] [expr {$x_track + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x_track - 0.13}] [expr {$y + 0.12}] [expr {$x_track + 0.13}] [expr {$y + 0.38}]
    rect m1 [expr {$x_track - 0.13}] [expr {$y - 0.16}] [expr {$x_track + 0.13}] [expr {$y + 0.41}]
    rect m2 [expr {$x_track - 0.13}] [expr {$y + 0.09}] [expr {$x_track + 0.13}] [expr {$y + 0.41}]
}

load $cell
box values 0 0 0 0

# Islands: left for mbl (bl0, bl1), right for mblb (blb0, blb1)
set left  0.2
set right 1.62
foreach island {left right} {
    set x0 [set $island]
    set cuts($island) [list [expr {$x0 + 0.145}] \
        [expr {$x0 + $column_end + $l_mux + $column / 2.0}] \
        [expr {$x0 + 2 * $column_end + 2 * $l_mux + $column - 0.145}]]
    set gates($island) [list [expr {$x0 + $column_end}] \
        [expr {$x0 + $column_end + $l_mux + $column}]]
    set ends($island) [expr {$x0 + 2 * $column_end + 2 * $l_mux + $column}]
}
set x_mbl  [lindex $cuts(left) 1]
set x_mblb [lindex $cuts(right) 1]
set x_bl1  [lindex $cuts(left) 2]
set x_blb0 [lindex $cuts(right) 0]

# Track of each column of the islands
set tracks(left)  [list $x_bl0_line $x_mbl $x_bl1]
set tracks(right) [list $x_blb0 $x_mblb $x_blb1_line]

# ----------------------------------------------------------------------
# Rows, bars and well
# ----------------------------------------------------------------------

# ptap bar and vss rail
rect psd 0 0 $width $tap_height
rect li 0 0 $width $tap_height
rect m1 0 0 $width $tap_height
rect psc 0.12 [expr {$tap_height / 2.0 - $half}] [expr {$width - 0.12}] [expr {$tap_height / 2.0 + $half}]
rect mcon 0.12 [expr {$tap_height / 2.0 - $half}] [expr {$width - 0.12}] [expr {$tap_height / 2.0 + $half}]

set pc_x [expr {($ends(left) + $right) / 2.0}]

# One row of four devices: the first gate of each island on the bar
# below the row, the second on the bar above
proc row {diff contact y0 height bar_low bar_high} {
    global left right ends gates cuts tracks l_mux endcap half pc_x width
    set y1 [expr {$y0 + $height}]
    foreach island {left right} {
        rect $diff [set $island] $y0 $ends($island) $y1
        lassign $gates($island) first second
        rect poly $first [expr {$bar_low}] [expr {$first + $l_mux}] [expr {$y1 + $endcap}]
        rect poly $second [expr {$y0 - $endcap}] [expr {$second + $l_mux}] $bar_high
        foreach x $cuts($island) track $tracks($island) {
            rect $contact [expr {$x - $half}] [expr {$y0 + 0.1}] [expr {$x + $half}] [expr {$y1 - 0.1}]
            rect li [expr {$x - $half}] [expr {$y0 + 0.02}] [expr {$x + $half}] [expr {$y1 - 0.02}]
            contact_to_track $x $track [expr {($y0 + $y1) / 2.0 - 0.12}]
        }
    }
}

# Poly bar with its contact, and the metal1 line of its select
proc bar {name y0 x0 x1} {
    global pc_x half width
    set y1 [expr {$y0 + 0.27}]
    set yc [expr {($y0 + $y1) / 2.0}]
    rect poly $x0 $y0 $x1 $y1
    rect pc [expr {$pc_x - $half}] [expr {$yc - $half}] [expr {$pc_x + $half}] [expr {$yc + $half}]
    rect li [expr {$pc_x - $half}] [expr {$yc - $half - 0.08}] [expr {$pc_x + $half}] [expr {$yc + $half + 0.08}]
    rect mcon [expr {$pc_x - $half}] [expr {$yc - $half}] [expr {$pc_x + $half}] [expr {$yc + $half}]
    rect m1 0 [expr {$yc - 0.115}] $width [expr {$yc + 0.115}]
    return [list m1 0 [expr {$yc - 0.115}] $width [expr {$yc + 0.115}]]
}

set sel0_bar 0.5
set n0 [expr {$sel0_bar + 0.27 + $endcap + 0.21}]
set n1 [expr {$n0 + $w_mux_n}]
set sel1_bar [expr {$n1 + $endcap + 0.21}]
set well [expr {$sel1_bar + 0.27 + 0.13}]
set sel_b0_bar [expr {$well + 0.1}]
set p0 [expr {$sel_b0_bar + 0.27 + $endcap + 0.21}]
set p1 [expr {$p0 + $w_mux_p}]
set sel_b1_bar [expr {$p1 + $endcap + 0.21}]
set ntap [expr {$sel_b1_bar + 0.27 + 0.27}]

set labels(sel0)   [bar sel0 $sel0_bar [lindex $gates(left) 0] [expr {[lindex $gates(right) 0] + $l_mux}]]
set labels(sel1)   [bar sel1 $sel1_bar [lindex $gates(left) 1] [expr {[lindex $gates(right) 1] + $l_mux}]]
set labels(sel_b0) [bar sel_b0 $sel_b0_bar [lindex $gates(left) 0] [expr {[lindex $gates(right) 0] + $l_mux}]]
set labels(sel_b1) [bar sel_b1 $sel_b1_bar [lindex $gates(left) 1] [expr {[lindex $gates(right) 1] + $l_mux}]]

row ndiff ndc $n0 $w_mux_n $sel0_bar [expr {$sel1_bar + 0.27}]
row pdiff pdc $p0 $w_mux_p $sel_b0_bar [expr {$sel_b1_bar + 0.27}]

# ntap bar and vdd rail, and the n-well of the PMOS row
rect nsd 0 $ntap $width [expr {$ntap + $tap_height}]
rect li 0 $ntap $width [expr {$ntap + $tap_height}]
rect m1 0 $ntap $width [expr {$ntap + $tap_height}]
set middle [expr {$ntap + $tap_height / 2.0}]
rect nsc 0.12 [expr {$middle - $half}] [expr {$width - 0.12}] [expr {$middle + $half}]
rect mcon 0.12 [expr {$middle - $half}] [expr {$width - 0.12}] [expr {$middle + $half}]
rect nwell -0.18 $well [expr {$width + 0.18}] [expr {$ntap + $tap_height + 0.18}]

# ----------------------------------------------------------------------
# Tracks and the swap of bl1 and blb0
# ----------------------------------------------------------------------

set level3 [expr {$ntap + $tap_height + 0.6}]
set level2 [expr {$level3 + 0.5}]
set level1 [expr {$level2 + 0.5}]
set top [expr {$level1 + 0.5}]
set n_via [expr {($n0 + $n1) / 2.0 - 0.12 + 0.25}]
set p_via [expr {($p0 + $p1) / 2.0 - 0.12 + 0.25}]

# Lines that run straight: bl0 and blb1 from the top to the NMOS row,
# the muxed pair from the PMOS row to the bottom
rect m2 [expr {$x_bl0_line - $m2_half}] $n_via [expr {$x_bl0_line + $m2_half}] $top
rect m2 [expr {$x_blb1_line - $m2_half}] $n_via [expr {$x_blb1_line + $m2_half}] $top
rect m2 [expr {$x_mbl - $m2_half}] 0 [expr {$x_mbl + $m2_half}] $p_via
rect m2 [expr {$x_mblb - $m2_half}] 0 [expr {$x_mblb + $m2_half}] $p_via

# blb0: down to level 2, across to its column track
rect m2 [expr {$x_blb0_line - $m2_half}] $level2 [expr {$x_blb0_line + $m2_half}] $top
via $x_blb0_line $level2
via $x_blb0 $level2
rect m1 $x_blb0_line [expr {$level2 - 0.13}] $x_blb0 [expr {$level2 + 0.13}]
rect m2 [expr {$x_blb0 - $m2_half}] $n_via [expr {$x_blb0 + $m2_half}] $level2

# bl1: down to level 1, across to the spare track, down it to level 3
# and across to its column track
rect m2 [expr {$x_bl1_line - $m2_half}] $level1 [expr {$x_bl1_line + $m2_half}] $top
via $x_bl1_line $level1
via $x_spare $level1
rect m1 $x_bl1_line [expr {$level1 - 0.13}] $x_spare [expr {$level1 + 0.13}]
rect m2 [expr {$x_spare - $m2_half}] $level3 [expr {$x_spare + $m2_half}] $level1
via $x_spare $level3
via $x_bl1 $level3
rect m1 $x_bl1 [expr {$level3 - 0.13}] $x_spare [expr {$level3 + 0.13}]
rect m2 [expr {$x_bl1 - $m2_half}] $n_via [expr {$x_bl1 + $m2_half}] $level3

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

set number 0
foreach {name layer x0 y0 x1 y1} [list \
    bl0  m2 [expr {$x_bl0_line - $m2_half}] [expr {$top - 0.3}] [expr {$x_bl0_line + $m2_half}] $top \
    blb0 m2 [expr {$x_blb0_line - $m2_half}] [expr {$top - 0.3}] [expr {$x_blb0_line + $m2_half}] $top \
    bl1  m2 [expr {$x_bl1_line - $m2_half}] [expr {$top - 0.3}] [expr {$x_bl1_line + $m2_half}] $top \
    blb1 m2 [expr {$x_blb1_line - $m2_half}] [expr {$top - 0.3}] [expr {$x_blb1_line + $m2_half}] $top \
    mbl  m2 [expr {$x_mbl - $m2_half}] 0 [expr {$x_mbl + $m2_half}] 0.3 \
    mblb m2 [expr {$x_mblb - $m2_half}] 0 [expr {$x_mblb + $m2_half}] 0.3 \
    sel0 {*}$labels(sel0) sel1 {*}$labels(sel1) \
    sel_b0 {*}$labels(sel_b0) sel_b1 {*}$labels(sel_b1) \
    vdd  m1 0 $ntap $width [expr {$ntap + $tap_height}] \
    vss  m1 0 0 $width $tap_height] {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make [incr number]
}

select top cell
gds write $gds

} message]} {
    puts stderr "sa_colmux_layout: $message"
    puts stderr $errorInfo
    exit 1
}

quit -noprompt
