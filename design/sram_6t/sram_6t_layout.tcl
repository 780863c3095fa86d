# ----------------------------------------------------------------------
# sram_6t_layout.tcl    Layout of the 6T bit cell
# ----------------------------------------------------------------------

set root $env(ROOT)
set cell $env(CELL)
set gds  $root/build/gds/$cell.gds
file delete -force $gds

if {[catch {

source $root/design/$cell/$cell.sizes.tcl

# ----------------------------------------------------------------------
# Logic rules, um
# ----------------------------------------------------------------------

set diff_space       0.27    ;# difftap.3
set poly_to_diff     0.075   ;# poly.4
set poly_endcap      0.13    ;# poly.8
set diff_beyond_gate 0.25    ;# poly.7
set poly_space       0.21    ;# poly.2
set contact          0.17    ;# licon.1
set contact_pitch    0.34    ;# licon.2
set contact_to_gate  0.055   ;# licon.11
set diff_enclosure   0.04    ;# licon.5a
set pad_enclosure    0.05    ;# licon.8
set pad_end          0.08    ;# licon.8a
set pc_to_diff       0.19    ;# licon.14
set pc_to_pdiff      0.235   ;# licon.9
set li_space         0.17    ;# li.3
set li_end           0.08    ;# li.5
set tap_end          0.12    ;# licon.7
set nwell_to_ndiff   0.34    ;# difftap.9
set nwell_enclosure  0.18    ;# difftap.8, difftap.10
set m1_space         0.14    ;# met1.2
set m2_half          0.07    ;# met2.1
set tap_area         0.07011 ;# psd.10b, nsd.10b

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]]um [snap [expr {min($y0, $y1)}]]um \
        [snap [expr {max($x0, $x1)}]]um [snap [expr {max($y0, $y1)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 with its m1 and m2 pads, long in y unless told
proc via {x y {along y}} {
    if {$along eq "y"} {
        set half_x 0.13
        set half_y 0.16
    } else {
        set half_x 0.16
        set half_y 0.13
    }
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    }
    square via1 $x $y 0.13
}

# Column of diffusion contacts centred in a span, and the li over them
proc contacts {type x y0 y1} {
    global contact contact_pitch li_end
    set count [expr {max(1, int(($y1 - $y0 - 0.12 - $contact) / $contact_pitch) + 1)}]
    set stack [expr {$contact + ($count - 1) * $contact_pitch}]
    set first [expr {($y0 + $y1 - $stack) / 2.0}]
    set half [expr {$contact / 2.0}]
    rect li [expr {$x - $half}] [expr {$first - $li_end}] \
        [expr {$x + $half}] [expr {$first + $stack + $li_end}]
    for {set index 0} {$index < $count} {incr index} {
        set bottom [expr {$first + $index * $contact_pitch}]
        rect $type [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$bottom + $contact}]
    }
    return [list $first [expr {$first + $stack}]]
}

set half_contact [expr {$contact / 2.0}]
set edge         [expr {$diff_space / 2.0}]

drc off
load $cell
box values 0 0 0 0

# ----------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------

# The pass gate legs hang below the pull-down row and reach under its gate
# ends, and the gap between them carries the word line poly down to its
# contact.  The pull-up row, which the nwell must enclose by difftap.8 on
# its own, is the wider part and sets the cell width.
set poly_stub   0.15
set row_width   [expr {2 * ($diff_enclosure + $contact + 2 * $contact_to_gate + $l_pull_down) + $contact}]
set legs_width  [expr {2 * $w_pass_gate + 2 * $poly_to_diff + $poly_stub}]
set width       [expr {max(2 * $nwell_enclosure + $row_width, 2 * $edge + $legs_width)}]
set x_vss       [expr {$width / 2.0}]

set x_q         [expr {$x_vss - $row_width / 2.0 + $diff_enclosure + $half_contact}]
set gate_1_0    [expr {$x_q + $half_contact + $contact_to_gate}]
set gate_1_1    [expr {$gate_1_0 + $l_pull_down}]
set gate_1      [expr {($gate_1_0 + $gate_1_1) / 2.0}]
set gate_2      [expr {$width - $gate_1}]
set gate_2_0    [expr {$gate_2 - $l_pull_down / 2.0}]
set gate_2_1    [expr {$gate_2 + $l_pull_down / 2.0}]
set x_qb        [expr {$width - $x_q}]

set leg_left_0  $edge
set leg_left_1  [expr {$leg_left_0 + $w_pass_gate}]
set leg_right_1 [expr {$width - $edge}]
set leg_right_0 [expr {$leg_right_1 - $w_pass_gate}]
set neck_left   [expr {$gate_1_0 - $poly_to_diff}]
set neck_right  [expr {$gate_2_1 + $poly_to_diff}]
set x_bl        [expr {($leg_left_0 + $leg_left_1) / 2.0}]
set x_blb       [expr {($leg_right_0 + $leg_right_1) / 2.0}]

if {$neck_left - $edge < 0.15} {
    error "leg neck is [expr {$neck_left - $edge}] um wide, under difftap.1"
}

# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------

# Substrate tap at the bottom, under the vss line.  It is only as high as
# its contact, so it is widened past licon.7 to reach the minimum tap area.
set ptap_bottom $edge
set ptap_top    [expr {$ptap_bottom + $contact}]
set ptap_half   [expr {ceil(max($contact + 2 * $tap_end, $tap_area / $contact) / 0.01) * 0.005}]
set y_tie       [expr {($ptap_bottom + $ptap_top) / 2.0}]

# Word line contact above the tap, which licon.9 treats as P+ diffusion.
# The li over both contacts needs a little more than that.
set wl_pc_0     [expr {$ptap_top + max($pc_to_pdiff, $li_space + $li_end)}]
set wl_pc_1     [expr {$wl_pc_0 + $contact}]
set y_wl_pc     [expr {$wl_pc_0 + $half_contact}]
set wl_rail_0   [expr {$y_wl_pc - 0.115}]
set wl_rail_1   [expr {$y_wl_pc + 0.115}]

# Bit line contacts at the foot of the legs, their pads clear of the wl rail
set leg_bottom   [expr {$wl_pc_1 + $pc_to_diff}]
set bl_contact_0 [expr {$leg_bottom + $diff_enclosure}]
set bl_contact_1 [expr {$bl_contact_0 + $contact}]
set y_bl_via     [expr {max(($bl_contact_0 + $bl_contact_1) / 2.0, $wl_rail_1 + $m1_space + 0.16)}]

# Word line across the legs
set wl_0        [expr {$bl_contact_1 + $contact_to_gate}]
set wl_1        [expr {$wl_0 + $l_pass_gate}]

# The full leg width must reach poly.7 above the word line.  The legs then
# narrow to a neck beside the pull-down gate ends, and the notch under the
# row must keep difftap.3.
set leg_top     [expr {$wl_1 + $diff_beyond_gate}]
set row_0       [expr {$leg_top + max($diff_space, $poly_to_diff + $poly_endcap)}]
set row_1       [expr {$row_0 + $w_pull_down}]

# Cross-coupling tracks, the lower one to gate 2, the upper one to gate 1
set cross_1_0   [expr {$row_1 + $pc_to_diff}]
set cross_1_1   [expr {$cross_1_0 + $contact}]
set cross_2_0   [expr {$cross_1_1 + $li_space}]
set cross_2_1   [expr {$cross_2_0 + $contact}]

# Pull-up row and the nwell tap
set pmos_0      [expr {$cross_2_1 + $pc_to_pdiff}]
set pmos_1      [expr {$pmos_0 + $w_pull_up}]
set ntap_bottom [expr {$pmos_1 + $diff_space}]
set ntap_top    [expr {$ntap_bottom + $contact}]
set y_vdd       [expr {($ntap_bottom + $ntap_top) / 2.0}]
set height      [expr {$ntap_top + $nwell_enclosure}]

# ----------------------------------------------------------------------
# Wells and diffusion
# ----------------------------------------------------------------------

rect nwell 0 [expr {$row_1 + $nwell_to_ndiff}] $width $height

# Pull-down row and the two pass gate legs in one piece
rect ndiff $edge $row_0 [expr {$width - $edge}] $row_1
rect ndiff $leg_left_0 $leg_bottom $leg_left_1 $leg_top
rect ndiff $leg_right_0 $leg_bottom $leg_right_1 $leg_top
rect ndiff $leg_left_0 $leg_top $neck_left $row_0
rect ndiff $neck_right $leg_top $leg_right_1 $row_0

set pmos_left  [expr {$x_q - $half_contact - $diff_enclosure}]
set pmos_right [expr {$x_qb + $half_contact + $diff_enclosure}]
rect pdiff $pmos_left $pmos_0 $pmos_right $pmos_1

rect ptap [expr {$x_vss - $ptap_half}] $ptap_bottom [expr {$x_vss + $ptap_half}] $ptap_top
rect ntap $nwell_enclosure $ntap_bottom [expr {$width - $nwell_enclosure}] $ntap_top

# ----------------------------------------------------------------------
# Poly
# ----------------------------------------------------------------------

# Inverter gates run from the pull-down row through the pull-up row
foreach center [list $gate_1 $gate_2] {
    rect poly [expr {$center - $l_pull_down / 2.0}] [expr {$row_0 - $poly_endcap}] \
        [expr {$center + $l_pull_down / 2.0}] [expr {$cross_2_1 + $pad_end}]
    rect poly [expr {$center - $l_pull_up / 2.0}] [expr {$cross_1_0 - $pad_end}] \
        [expr {$center + $l_pull_up / 2.0}] [expr {$pmos_1 + $poly_endcap}]
}

# Word line across the cell, so that neighbours in a row join it, and
# down between the legs to its contact
rect poly 0 $wl_0 $width $wl_1
rect poly [expr {$x_vss - $poly_stub / 2.0}] $y_wl_pc [expr {$x_vss + $poly_stub / 2.0}] $wl_1
rect poly [expr {$x_vss - $half_contact - $pad_enclosure}] [expr {$wl_pc_0 - $pad_end}] \
    [expr {$x_vss + $half_contact + $pad_enclosure}] [expr {$wl_pc_1 + $pad_end}]

# Gate contacts of the cross-coupling, pushed apart to keep poly.2 between pads
set pc_shift [expr {max(0.0, ($poly_space - ($gate_2 - $gate_1 - 2 * $half_contact - 2 * $pad_enclosure)) / 2.0)}]
set pc_2 [expr {$gate_2 + $pc_shift}]
set pc_1 [expr {$gate_1 - $pc_shift}]
rect poly [expr {$pc_2 - $half_contact - $pad_enclosure}] [expr {$cross_1_0 - $pad_end}] \
    [expr {$pc_2 + $half_contact + $pad_enclosure}] [expr {$cross_1_1 + $pad_end}]
rect poly [expr {$pc_1 - $half_contact - $pad_enclosure}] [expr {$cross_2_0 - $pad_end}] \
    [expr {$pc_1 + $half_contact + $pad_enclosure}] [expr {$cross_2_1 + $pad_end}]

# ----------------------------------------------------------------------
# Contacts and li
# ----------------------------------------------------------------------

# Pull-down row
set row_span [contacts ndc $x_q   $row_0 $row_1]
contacts ndc $x_vss $row_0 $row_1
contacts ndc $x_qb  $row_0 $row_1
lassign $row_span row_contact_0 row_contact_1

# Pull-up row
set pmos_span [contacts pdc $x_q $pmos_0 $pmos_1]
contacts pdc $x_vss $pmos_0 $pmos_1
contacts pdc $x_qb  $pmos_0 $pmos_1
lassign $pmos_span pmos_contact_0 pmos_contact_1

# Bit line contacts, with li over the via
foreach x [list $x_bl $x_blb] {
    rect li [expr {$x - $half_contact}] [expr {min($bl_contact_0 - $li_end, $y_bl_via - $half_contact)}] \
        [expr {$x + $half_contact}] [expr {max($bl_contact_1 + $li_end, $y_bl_via + $half_contact)}]
    rect ndc [expr {$x - $half_contact}] $bl_contact_0 [expr {$x + $half_contact}] $bl_contact_1
}

# q to gate 2 on the lower track, qb to gate 1 on the upper track
rect li [expr {$x_q - $half_contact}] $row_contact_1 \
    [expr {$x_q + $half_contact}] $cross_1_1
rect li [expr {$x_q - $half_contact}] $cross_1_0 \
    [expr {$pc_2 + $half_contact + $li_end}] $cross_1_1
rect pc [expr {$pc_2 - $half_contact}] $cross_1_0 [expr {$pc_2 + $half_contact}] $cross_1_1

rect li [expr {$x_qb + $half_contact}] $cross_2_0 \
    [expr {$pc_1 - $half_contact - $li_end}] $cross_2_1
rect li [expr {$x_qb - $half_contact}] $cross_2_0 \
    [expr {$x_qb + $half_contact}] $pmos_contact_1
rect pc [expr {$pc_1 - $half_contact}] $cross_2_0 [expr {$pc_1 + $half_contact}] $cross_2_1

# vdd from the pull-up source up to the nwell tap
rect li [expr {$x_vss - $half_contact}] $pmos_contact_0 \
    [expr {$x_vss + $half_contact}] [expr {$y_vdd + $half_contact + $li_end}]
square nsc $x_vss $y_vdd $half_contact

# Substrate tap
rect li [expr {$x_vss - $half_contact - 0.09}] [expr {$y_tie - $half_contact}] \
    [expr {$x_vss + $half_contact + 0.09}] [expr {$y_tie + $half_contact}]
square psc $x_vss $y_tie $half_contact

# Word line contact
rect li [expr {$x_vss - $half_contact}] [expr {$wl_pc_0 - $li_end}] \
    [expr {$x_vss + $half_contact}] [expr {$wl_pc_1 + $li_end}]
square pc $x_vss $y_wl_pc $half_contact

# ----------------------------------------------------------------------
# Metal
# ----------------------------------------------------------------------

# Rails
rect m1 0 $wl_rail_0 $width $wl_rail_1
square mcon $x_vss $y_wl_pc $half_contact
rect m1 0 [expr {$y_vdd - 0.13}] $width [expr {$y_vdd + 0.13}]
square mcon $x_vss $y_vdd $half_contact

# q and qb from the pull-down drain to the pull-up drain
set y_link_0 [expr {$row_contact_1 - $contact}]
set y_link_1 $pmos_contact_1
foreach x [list $x_q $x_qb] {
    rect m1 [expr {$x - 0.115}] [expr {$y_link_0 - 0.06}] \
        [expr {$x + 0.115}] [expr {$y_link_1 + 0.06}]
    rect mcon [expr {$x - $half_contact}] $y_link_0 [expr {$x + $half_contact}] [expr {$y_link_0 + $contact}]
    rect mcon [expr {$x - $half_contact}] [expr {$y_link_1 - $contact}] [expr {$x + $half_contact}] $y_link_1
}

# Bit lines and vss on m2, the full cell height
set y_row_via [expr {($row_0 + $row_1) / 2.0}]
foreach x [list $x_bl $x_vss $x_blb] {
    rect m2 [expr {$x - $m2_half}] 0 [expr {$x + $m2_half}] $height
}
via $x_bl  $y_bl_via
via $x_blb $y_bl_via
via $x_vss $y_tie x
via $x_vss $y_row_via
square mcon $x_bl  $y_bl_via $half_contact
square mcon $x_blb $y_bl_via $half_contact
square mcon $x_vss $y_tie $half_contact
square mcon $x_vss $y_row_via $half_contact

# ----------------------------------------------------------------------
# Labels and ports
# ----------------------------------------------------------------------

set number 0
foreach {name layer x0 y0 x1 y1} [list \
    bl  m2 [expr {$x_bl - $m2_half}]  0 [expr {$x_bl + $m2_half}]  $height \
    blb m2 [expr {$x_blb - $m2_half}] 0 [expr {$x_blb + $m2_half}] $height \
    wl  m1 0 $wl_rail_0 $width $wl_rail_1 \
    vdd m1 0 [expr {$y_vdd - 0.13}] $width [expr {$y_vdd + 0.13}] \
    vss m2 [expr {$x_vss - $m2_half}] 0 [expr {$x_vss + $m2_half}] $height] {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    port make [incr number]
}

# Storage nodes, for probes
box values [snap [expr {$x_q - $half_contact}]]um [snap $cross_1_0]um \
    [snap [expr {$x_q + $half_contact}]]um [snap $cross_1_1]um
label q c li
box values [snap [expr {$x_qb - $half_contact}]]um [snap $cross_2_0]um \
    [snap [expr {$x_qb + $half_contact}]]um [snap $cross_2_1]um
label qb c li

select top cell
lassign [box values] x0 y0 x1 y1
puts [format "sram_6t_layout: %s is %.3f x %.3f um" $cell \
    [magic::i2u [expr {$x1 - $x0}]] [magic::i2u [expr {$y1 - $y0}]]]
gds write $gds

} message]} {
    puts stderr "sram_6t_layout: $message"
    puts stderr $errorInfo
    exit 1
}

quit -noprompt
