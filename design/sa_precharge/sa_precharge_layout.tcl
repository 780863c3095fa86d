# ----------------------------------------------------------------------
# sa_precharge_layout.tcl    Layout of the column precharge stage
# ----------------------------------------------------------------------
# One column wide, with bl and blb on metal2 at the places of the bit
# cell's, so that the stage abuts its column.  The precharge devices
# stand in one row and the equaliser in a second above it, all with
# their gates across the column on one pre_b poly.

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
foreach {name width} [list w_restore $w_restore w_equalise $w_equalise] {
    foreach {key value} [list W $width L $l_restore] {
        set problem [device_rules::problem sky130_fd_pr__pfet_01v8 $key $value]
        if {$problem ne ""} {
            error "$sizes: $name: $problem"
        }
    }
}

# ----------------------------------------------------------------------
# Rules and places, um
# ----------------------------------------------------------------------

set width        1.47    ;# the bit cell's
set x_bl         0.345   ;# the bit cell's bl and blb
set x_blb        1.125
set cut          0.17
set half         0.085
set column       0.28    ;# licon.11 either side of a cut
set column_end   0.285   ;# licon.5c at the end, licon.11 to the gate
set endcap       0.13    ;# poly.8
set tap_height   0.29
set tap_to_diff  0.27    ;# difftap.3
set pc_to_pdiff  0.235   ;# licon.9
set well_over    0.18    ;# difftap.8, difftap.10
set m2_half      0.07

proc snap {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

# mcon, via1 and their pads over li at a point
proc via_stack {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

load $cell
box values 0 0 0 0

# Columns of the rows, left to right: bl, gate, vdd, gate, blb below and
# bl, gate, blb above
set x0 [expr {$x_bl - 0.145}]
set g0 [expr {$x0 + $column_end}]
set g0_end [expr {$g0 + $l_restore}]
set g1 [expr {$g0_end + $column}]
set g1_end [expr {$g1 + $l_restore}]
set x1 [expr {$g1_end + $column_end}]
set x_vdd [expr {($g0_end + $g1) / 2.0}]
set x_blb_cut [expr {$g1_end + 0.055 + $half}]
set e1 [expr {$g0_end + $column_end}]
set x_blb_upper [expr {$g0_end + 0.055 + $half}]

# ----------------------------------------------------------------------
# Tap bar and rows
# ----------------------------------------------------------------------

rect nsd 0 0 $width $tap_height
rect li 0 0 $width $tap_height
rect m1 0 0 $width $tap_height
rect nsc 0.12 [expr {$tap_height / 2.0 - $half}] [expr {$width - 0.12}] [expr {$tap_height / 2.0 + $half}]
rect mcon 0.12 [expr {$tap_height / 2.0 - $half}] [expr {$width - 0.12}] [expr {$tap_height / 2.0 + $half}]

set p0 [expr {$tap_height + $tap_to_diff}]
set p1 [expr {$p0 + $w_restore}]
rect pdiff $x0 $p0 $x1 $p1

# Poly bar joining the gates above the precharge row, with its contact
set bar0 [expr {$p1 + $pc_to_pdiff - 0.05}]
set bar1 [expr {$bar0 + 0.27}]
set pc_y [expr {($bar0 + $bar1) / 2.0}]
set e0 [expr {$bar1 + 0.05 + $pc_to_pdiff}]
set e0 [expr {max($e0, $bar1 + 0.22)}]
set e_top [expr {$e0 + $w_equalise}]
rect pdiff $x0 $e0 $e1 $e_top

rect poly $g0 [expr {$p0 - $endcap}] $g0_end [expr {$e_top + $endcap}]
rect poly $g1 [expr {$p0 - $endcap}] $g1_end $bar1
rect poly $g0 $bar0 $g1_end $bar1
rect pc [expr {$x_vdd - $half}] [expr {$pc_y - $half}] [expr {$x_vdd + $half}] [expr {$pc_y + $half}]
rect li [expr {$x_vdd - $half}] [expr {$pc_y - $half - 0.08}] [expr {$x_vdd + $half}] [expr {$pc_y + $half + 0.08}]
rect mcon [expr {$x_vdd - $half}] [expr {$pc_y - $half}] [expr {$x_vdd + $half}] [expr {$pc_y + $half}]
rect m1 0 [expr {$pc_y - 0.115}] $width [expr {$pc_y + 0.115}]

# Contact columns
foreach {x y0 y1} [list $x_bl $p0 $p1 $x_vdd $p0 $p1 $x_blb_cut $p0 $p1 $x_bl $e0 $e_top $x_blb_upper $e0 $e_top] {
    rect pdc [expr {$x - $half}] [expr {$y0 + 0.1}] [expr {$x + $half}] [expr {$y1 - 0.1}]
    rect li [expr {$x - $half}] [expr {$y0 + 0.02}] [expr {$x + $half}] [expr {$y1 - 0.02}]
}

# bl: both columns joined on li and taken up to metal2
rect li [expr {$x_bl - $half}] [expr {$p1 - 0.1}] [expr {$x_bl + $half}] [expr {$e0 + 0.1}]
via_stack $x_bl [expr {($p0 + $p1) / 2.0}]

# blb: the lower column's li widened under the metal2 line, the upper
# column's carried right to it
rect li [expr {$x_blb - $half}] [expr {$p0 + 0.02}] [expr {$x_blb_cut + $half}] [expr {$p1 - 0.02}]
via_stack $x_blb [expr {($p0 + $p1) / 2.0}]
set y_upper [expr {($e0 + $e_top) / 2.0}]
rect li [expr {$x_blb_upper - $half}] [expr {$y_upper - $half}] [expr {$x_blb + $half}] [expr {$y_upper + $half}]
via_stack $x_blb $y_upper

# vdd column down to the tap bar
rect li [expr {$x_vdd - $half}] [expr {$tap_height - 0.05}] [expr {$x_vdd + $half}] [expr {$p0 + 0.1}]

# Bit lines through the whole stage, and the well
set top [expr {$e_top + $endcap + 0.05}]
rect m2 [expr {$x_bl - $m2_half}] 0 [expr {$x_bl + $m2_half}] $top
rect m2 [expr {$x_blb - $m2_half}] 0 [expr {$x_blb + $m2_half}] $top
rect nwell [expr {-$well_over}] [expr {-$well_over}] [expr {$width + $well_over}] [expr {$e_top + $well_over}]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

set number 0
foreach {name layer x0 y0 x1 y1} [list \
    bl    m2 [expr {$x_bl - $m2_half}] 0 [expr {$x_bl + $m2_half}] $top \
    blb   m2 [expr {$x_blb - $m2_half}] 0 [expr {$x_blb + $m2_half}] $top \
    pre_b m1 0 [expr {$pc_y - 0.115}] $width [expr {$pc_y + 0.115}] \
    vdd   m1 0 0 $width $tap_height] {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make [incr number]
}

select top cell
gds write $gds

} message]} {
    puts stderr "sa_precharge_layout: $message"
    puts stderr $errorInfo
    exit 1
}

quit -noprompt
