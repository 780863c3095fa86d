# ----------------------------------------------------------------------
# sa_latch_layout.tcl    Layout of the latch sense amplifier
# ----------------------------------------------------------------------
# Drawn at the pitch of two bit cells with its devices turned: each
# strip below is the left half of the slice, and the right half is its
# mirror image with the partner nets.  From the bottom: precharge, latch
# PMOS and output PMOS in one n-well; output NMOS and latch NMOS (B over
# A on the left, A over B on the right) in one ptap ring; the x1 and x2
# reset in an n-well of its own; input pair (A A over B B on the left)
# and tail in a second ptap ring; pass devices in the array-side n-well
# on top.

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

source $root/layout/turned.tcl
tu::sizes $sizes
load $cell
box values 0 0 0 0

set O [tu::track O]
set M [tu::track M]
set I [tu::track I]

# Finger widths: four fingers of each input and output PMOS device, two
# of each latch NMOS and pass device, one of the others; two tail
# fingers on each side
set width_input    [expr {$w_input / 4.0}]
set width_latch_n  [expr {$w_latch_n / 2.0}]
set width_pass     [expr {$w_pass / 2.0}]
set width_output_p [expr {$w_out_p / 4.0}]

# Spacings, um
set tap_to_diff   0.27    ;# difftap.3
set well_to_ptap  0.13    ;# difftap.11
set well_over     0.18    ;# difftap.8, difftap.10
set level         0.45    ;# metal2 jumper pitch, clear of pads on the next track
set level_apart   0.50    ;# two nets' vias on one track

# ----------------------------------------------------------------------
# Lower n-well: precharge, latch PMOS, output PMOS
# ----------------------------------------------------------------------

set y_p0 0.0
set y [tu::bar ntap $y_p0]
set bar_top $y
set y [expr {$y + $tap_to_diff}]

tu::strip precharge pfet $w_precharge bare $y [list \
    [list col vdd [list bar [expr {$bar_top - 0.05}]]] \
    [list gate sae $l_precharge C] \
    [list col q M]]
# SAE drops on the axis a little above the gate contact, since Magic
# cannot stack a via1 on an mcon reliably
tu::sae_drop 0.0 [expr {[tu::centre precharge 1] + 0.3}]
set y [expr {[tu::top precharge] + $tap_to_diff}]

# Latch PMOS: A on the left, with a dummy tied on the axis to vdd.  Each
# gate reaches the other half's track on a metal2 jumper, the two
# jumpers one and two levels above the gates
tu::isolate I latch_p
tu::strip latch_p pfet $w_latch_p bare $y [list \
    [list col vdd ring] \
    [list gate vdd $l_latch_p C] \
    [list col q M] \
    [list gate qb $l_latch_p inner] \
    [list col vdd ring]]
set gate_y [tu::centre latch_p 3]
tu::jumper qb [expr {-$M}] $I [expr {$gate_y + $level}]
tu::jumper q  $M [expr {-$I}] [expr {$gate_y + 2 * $level}]
tu::isolate {} {}
set y [expr {max([tu::top latch_p] + $tap_to_diff, $gate_y + 3 * $level)}]

# Output PMOS: dout on the left, its gates stepped from the I track to q
tu::isolate I output_p
tu::strip output_p pfet $width_output_p bare $y [list \
    [list col vdd ring] \
    [list gate q $l_out inner] \
    [list col dout O] \
    [list gate q $l_out inner] \
    [list col vdd ring] \
    [list gate q $l_out inner] \
    [list col dout O] \
    [list gate q $l_out inner] \
    [list col vdd ring]]
set gate_y [tu::centre output_p 1]
tu::jog q  $I $M $gate_y
tu::jog qb [expr {-$I}] [expr {-$M}] $gate_y
tu::isolate {} {}
set y [expr {[tu::top output_p] + $tap_to_diff}]

set y_p1 $y
set y [tu::bar ntap $y]
tu::ring ntap $y_p0 $y
tu::well $y_p0 $y
tu::point 0.0 vdd [expr {$y - 0.145}]

# ----------------------------------------------------------------------
# NMOS: output and latch in the first ptap ring
# ----------------------------------------------------------------------

set y [expr {$y + $well_over + $well_to_ptap}]
set y_n0 $y
set y [tu::bar ptap $y]
set y [expr {$y + $tap_to_diff}]

tu::isolate I output_n
tu::strip output_n nfet $w_out_n bare $y [list \
    [list col dout O] \
    [list gate q $l_out inner] \
    [list col vss ring]]
set gate_y [tu::centre output_n 1]
tu::jog q  $I $M $gate_y
tu::jog qb [expr {-$I}] [expr {-$M}] $gate_y
tu::isolate {} {}
set y [expr {[tu::top output_n] + 0.30}]

# Joins of the latch's lower q and qb tracks across the axis
tu::jumper qb $I [expr {-$M}] [expr {$y + 0.16}]
tu::jumper q  [expr {-$I}] $M [expr {$y + 0.16 + $level}]
set y [expr {$y + 0.32 + $level + 0.30}]

# Latch NMOS.  Left: B below (qb, gate q, x2), A above (q, gate qb, x1);
# the break between them holds the joins of q and qb across the axis
set break [expr {2 * $level_apart + 0.50}]
tu::strip latch_n nfet $width_latch_n padded $y [list \
    [list col vss ring] \
    [list gate vss $l_latch_n ring] \
    [list col qb I] \
    [list gate q $l_latch_n O] \
    [list col x2 I] \
    [list gap $break] \
    [list col q M] \
    [list gate qb $l_latch_n O] \
    [list col x1 M] \
    [list gate vss $l_latch_n ring] \
    [list col vss ring]]
set gap_bottom [lindex [dict get $tu::places latch_n] 5 2]
set c [expr {$gap_bottom + 0.28}]
set a [expr {$c + $level_apart}]
set b [expr {$a + $level_apart}]
# q: the left B gate joins the left q track; the right B gate crosses
tu::jog q  $O $M $c
tu::jog qb [expr {-$O}] [expr {-$M}] $c
tu::jumper qb $O [expr {-$M}] $a
tu::jumper q  [expr {-$O}] $M $b
set y [expr {[tu::top latch_n] + 0.30}]

# Joins of x1 and x2 across the axis
tu::jumper x1 $M [expr {-$I}] [expr {$y + 0.16}]
tu::jumper x2 $I [expr {-$M}] [expr {$y + 0.16 + $level}]
set y [expr {$y + 0.32 + $level + 0.20}]

# The two ptap rings are joined on the axis across the n-well between.
# The bar's metal1 is broken either side of the axis, so the join has a
# contact of its own on each bar.
set y_n1 $y
set y [tu::bar ptap $y]
tu::ring ptap $y_n0 $y
tu::mcon_pair 0.0 [expr {$y - 0.145}]
tu::point 0.0 vss [expr {$y - 0.145}]
set y [expr {$y + $well_to_ptap + $well_over}]

# ----------------------------------------------------------------------
# Middle n-well: reset of x1 and x2
# ----------------------------------------------------------------------

set y_x0 $y
set y [tu::bar ntap $y]
set bar_top $y
set y [expr {$y + $tap_to_diff}]
tu::strip precharge_x pfet $w_precharge_x padded $y [list \
    [list col vdd [list bar [expr {$bar_top - 0.05}]]] \
    [list gate sae $l_precharge_x OO] \
    [list col x1 M 0.45]]
set reset_gate [tu::centre precharge_x 1]
tu::sae_drop $O [expr {$reset_gate + 0.3}]
tu::point_pair $O sae [expr {$reset_gate + 0.3}]
set y [expr {[tu::top precharge_x] + $tap_to_diff}]
set y_x1 $y
set y [tu::bar ntap $y]
tu::ring ntap $y_x0 $y
tu::well $y_x0 $y
set y [expr {$y + $well_over + $well_to_ptap}]

# ----------------------------------------------------------------------
# NMOS: input pair and tail in the second ptap ring
# ----------------------------------------------------------------------

set y_n2 $y
set y [tu::bar ptap $y]
tu::mcon_pair 0.0 [expr {$y - 0.145}]
tu::point 0.0 vss [expr {$y - 0.145}]
set y [expr {$y + $tap_to_diff}]

# Input pair: A A below B B on the left, dummies at both ends; the tall
# middle tail column holds the crossing of g1 and g2
set middle [expr {3 * $level + 0.60}]
tu::strip input nfet $width_input padded $y [list \
    [list col vss ring] \
    [list gate vss $l_input ring] \
    [list col tail C] \
    [list gate g1 $l_input O] \
    [list col x1 M] \
    [list gate g1 $l_input O] \
    [list col tail C $middle] \
    [list gate g2 $l_input O] \
    [list col x2 I] \
    [list gate g2 $l_input O] \
    [list col tail C] \
    [list gate vss $l_input ring] \
    [list col vss ring]]
set mid_bottom [lindex [dict get $tu::places input] 6 2]
set l0 [expr {$mid_bottom + 0.30}]
set l1 [expr {$l0 + $level}]
set l2 [expr {$l0 + 2 * $level}]
set l3 [expr {$l0 + 3 * $level}]
tu::jumper g1 $O [expr {-$M}] $l0
tu::jumper g2 [expr {-$O}] $M $l1
tu::jog g2 $M $O $l2
tu::jog g1 [expr {-$M}] [expr {-$O}] $l3
# g2 comes down the left I track from the pass devices, and steps to
# the O track over the top supply column, clear of the tail contacts on
# the axis
set step [tu::centre input 12]
tu::jumper g2 $I $O $step
tu::jumper g1 [expr {-$I}] [expr {-$O}] $step
set y [expr {[tu::top input] + $tap_to_diff}]

tu::strip tail nfet $w_tail padded $y [list \
    [list col vss ring] \
    [list gate sae $l_tail OO] \
    [list col tail C] \
    [list gate sae $l_tail OO] \
    [list col vss none]]
set tail_col [tu::centre tail 2]
tu::sae_drop $O $tail_col
tu::point_pair $O sae $tail_col
set y [expr {[tu::top tail] + $tap_to_diff}]

set y_n3 $y
set y [tu::bar ptap $y]
tu::ring ptap $y_n2 $y
# Tie the tail's top column to the bar
set tail_top [tu::centre tail 4]
set x0 [tu::edge padded nfet]
tu::pair li [expr {$x0 + 0.06}] $tail_top [expr {$x0 + $w_tail - 0.06}] [expr {$y_n3 + 0.05}]
set y [expr {$y + $well_to_ptap + $well_over}]

# ----------------------------------------------------------------------
# Array-side n-well: pass devices
# ----------------------------------------------------------------------

set y_a0 $y
set y [tu::bar ntap $y]
set y [expr {$y + $tap_to_diff}]
tu::strip pass pfet $width_pass padded $y [list \
    [list col blb M] \
    [list gate sae $l_pass OO] \
    [list col g2 I] \
    [list gate sae $l_pass OO] \
    [list col blb M]]
set pass_col [tu::centre pass 2]
tu::sae_drop $O $pass_col
tu::point_pair $O sae $pass_col
set y [expr {[tu::top pass] + $tap_to_diff}]
set y_top_bar $y
set y [tu::bar ntap $y]
tu::ring ntap $y_a0 $y
tu::well $y_a0 $y
set y_top $y
tu::rails $y_p0 $y_top [list $y_p0 $y_p1 $y_x0 $y_x1 $y_a0 $y_top]

# Ports: bit lines up on metal2 from over their top column, outputs
# down on metal1
tu::port_m2 blb $M [expr {[tu::centre pass 4] + 0.3}] $y_top
tu::port_m2 bl [expr {-$M}] [expr {[tu::centre pass 4] + 0.3}] $y_top
tu::port_m1 dout $O $y_p0
tu::port_m1 doutb [expr {-$O}] $y_p0

set segments [tu::draw_tracks]
tu::draw_bars $segments
tu::draw_sae $y_top $y_p0
tu::label_supply vdd -0.3 $y_top_bar 0.3 $y_top
tu::label_supply vss -0.95 $y_n3 -0.7 [expr {$y_n3 + 0.29}]
tu::ports {bl blb sae dout doutb vdd vss}
tu::finish $cell $gds

} message]} {
    puts stderr "sa_latch_layout: $message"
    puts stderr $errorInfo
    exit 1
}

quit -noprompt
