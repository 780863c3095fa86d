# ----------------------------------------------------------------------
# turned.test    Tests of the turned-strip layout procedures
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

# The planning procedures run without Magic; painting is recorded
source layout/turned.tcl
set ::painted {}
proc box {args} {
    set ::box [lmap value [lrange $args 1 end] {string map {um {}} $value}]
}
proc paint {layer} {
    lappend ::painted [list $layer {*}$::box]
}

proc fresh {} {
    set tu::points [dict create]
    set tu::bars {}
    set tu::places [dict create]
    set ::painted {}
    tu::isolate {} {}
}

# Heights of the items of a planned strip, in order
proc heights {items x0 x1} {
    lmap entry [tu::plan_strip $items 0.0 $x0 $x1] {
        format %.3f [expr {[lindex $entry 3] - [lindex $entry 2]}]
    }
}

# ----------------------------------------------------------------------
# Edges and exits
# ----------------------------------------------------------------------

test turned-edges "strip edges: padded NMOS and PMOS keep licon.14 and licon.9 to the pad; bare keeps difftap.3 to the ring" -body {
    list [tu::edge padded nfet] [tu::edge padded pfet] [tu::edge bare nfet]
} -result {-0.790 -0.745 -1.115}

test turned-exit-inside "an M exit over a padded strip crosses no pad zone" -body {
    tu::exit_side M -0.79 -0.29
} -result none

test turned-exit-inner "an M exit beyond a bare strip's inner edge crosses the inner pad zone" -body {
    tu::exit_side M -1.115 -0.695
} -result inner

test turned-exit-outer "an O exit crosses the outer pad zone" -body {
    tu::exit_side O -0.79 -0.29
} -result outer

# ----------------------------------------------------------------------
# Column heights
# ----------------------------------------------------------------------

test turned-column-plain "a column between two gates with no pads on its side is 0.28 um" -body {
    heights {{col vss ring} {gate sae 0.15 C} {col q M} {gate qb 0.3 C} {col vdd ring}} -1.115 -0.695
} -result {0.285 0.150 0.280 0.300 0.285}

test turned-column-pads "a column between outer pads of two nets keeps poly and li space between the pads" -body {
    lindex [heights {{col x1 M} {gate g1 0.15 O} {col tail C} {gate g2 0.15 O} {col x2 M}} -0.79 -0.29] 2
} -result 0.350

test turned-column-spine "a column between pads of one net, which share a spine, needs no space" -body {
    lindex [heights {{col vss ring} {gate sae 0.15 OO} {col tail C} {gate sae 0.15 OO} {col vss ring}} -0.79 -0.29] 2
} -result 0.280

test turned-column-crossing "a column whose li crosses the pad zone of a gate on another net keeps li space to its pad" -body {
    lindex [heights {{col vdd ring} {gate vdd 0.15 C} {col q ring} {gate qb 0.15 O} {col vdd ring}} -0.79 -0.29] 2
} -result 0.690

test turned-column-pads-beside "a column contact on the track beside a gate contact on another net keeps the metal1 pads apart" -body {
    lindex [heights {{col vdd ring} {gate vdd 0.4 C} {col q M} {gate qb 0.4 inner} {col vdd ring}} -1.115 -0.615] 2
} -result 0.460

test turned-column-pads-same "a column contact beside a gate contact of its own net needs no more" -body {
    lindex [heights {{col vdd ring} {gate vdd 0.4 C} {col q M} {gate q 0.4 inner} {col vdd ring}} -1.115 -0.615] 2
} -result 0.280

test turned-end-crossing "an end column whose li crosses the pad of the gate beside it moves its cut to the far end" -body {
    lindex [heights {{col vss ring} {gate sae 0.15 OO} {col tail C}} -0.79 -0.37] 0
} -result 0.500

test turned-end-same-net "an end column beside a pad of its own net stays short" -body {
    lindex [heights {{col vss ring} {gate vss 0.5 ring} {col tail C}} -0.79 -0.29] 0
} -result 0.285

test turned-gap-small "a break under the diffusion spacing is refused" -body {
    tu::plan_strip {{col q M} {gap 0.2} {col qb M}} 0.0 -0.79 -0.29
} -returnCodes error -result {a gap of 0.2 um is under the diffusion spacing 0.27 um}

test turned-unknown-item "an unknown strip item is refused" -body {
    tu::plan_strip {{col q M} {wire q}} 0.0 -0.79 -0.29
} -returnCodes error -result {unknown strip item wire q}

# ----------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------

test turned-finger-wide "a finger too wide for the pitch is refused" -body {
    fresh
    tu::strip wide nfet 0.6 padded 0.0 {{col x1 M} {gate g1 0.5 O} {col tail C}}
} -returnCodes error -result {strip wide: a finger of 0.600 um leaves under 0.47 um between the halves}

test turned-inner-close "inner gate contacts of the two halves closer than the poly space are refused" -body {
    fresh
    tu::strip close pfet 0.55 bare 0.0 {{col vdd ring} {gate q 0.15 inner} {col dout O}}
} -returnCodes error -result {strip close: the inner gate contacts of the two halves lie under 0.21 um apart}

test turned-rule "a length under the kit's minimum is refused, naming the sizes file" -body {
    fresh
    set tu::sizes_file sizes.tcl
    tu::strip short nfet 0.42 padded 0.0 {{col x1 M} {gate g1 0.1 O} {col tail C}}
} -returnCodes error -match glob -result {sizes.tcl: strip short: *}

test turned-mirror "every shape of a strip has its mirror image" -body {
    fresh
    tu::strip pair nfet 0.5 padded 0.0 {{col x1 M} {gate g1 0.5 O} {col tail C}}
    set missing 0
    foreach shape $::painted {
        lassign $shape layer x0 y0 x1 y1
        set found 0
        foreach other $::painted {
            lassign $other other_layer ox0 oy0 ox1 oy1
            if {$other_layer eq $layer && $oy0 eq $y0 && $oy1 eq $y1
                    && abs($ox0 + $x1) < 1e-6 && abs($ox1 + $x0) < 1e-6} {
                set found 1
            }
        }
        if {!$found} {
            incr missing
        }
    }
    set missing
} -result 0

test turned-partners "a strip's points on the right half carry the partner nets" -body {
    fresh
    tu::strip pair nfet 0.5 padded 0.0 {{col x1 M} {gate g1 0.5 O} {col tail C}}
    lsort [lmap key [dict keys $tu::points] {lrange $key 0 1}]
} -result {{-0.680 x1} {-1.065 g1} {0.000 tail} {0.680 x2} {1.065 g2}}

# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

test turned-tracks-meet "two nets whose pieces meet on one track are refused" -body {
    fresh
    tu::point -0.68 q 1.0
    tu::point -0.68 q 2.0
    tu::point -0.68 qb 2.3
    tu::draw_tracks
} -returnCodes error -result {track at x = -0.680: q (0.840 to 2.160) meets qb (2.140 to 2.460)}

test turned-tracks-clear "two nets one metal1 space apart on one track are drawn" -body {
    fresh
    tu::point -0.68 q 1.0
    tu::point -0.68 qb 1.46
    dict size [tu::draw_tracks]
} -result 1

test turned-tracks-order "the meeting is found with the nets given in either order" -body {
    fresh
    tu::point -0.68 qb 2.3
    tu::point -0.68 q 1.0
    tu::point -0.68 q 2.0
    tu::draw_tracks
} -returnCodes error -result {track at x = -0.680: q (0.840 to 2.160) meets qb (2.140 to 2.460)}

test turned-isolate "points on an isolated track meet on a piece of their own" -body {
    fresh
    tu::point -0.34 q 1.0
    tu::isolate I output
    tu::point_pair -0.34 q 5.0
    tu::isolate {} {}
    lsort [dict keys $tu::points]
} -result {{-0.340 q} {-0.340 q output} {0.340 qb output}}

test turned-local-net "SAE meets the pads of each strip on a piece of its own" -body {
    fresh
    set tu::current tail
    tu::point -1.065 sae 20.0
    set tu::current pass
    tu::point -1.065 sae 24.0
    lsort [dict keys $tu::points]
} -result {{-1.065 sae pass} {-1.065 sae tail}}

test turned-bar-holes "a bar's metal1 is broken where a track of another net crosses it" -body {
    fresh
    tu::bar ptap 1.0
    tu::draw_bars [dict create -0.680 {{q 0.5 2.0}}]
    lsort -real [lmap shape $::painted {
        if {[lindex $shape 0] ne "m1"} continue
        lindex $shape 3
    }]
} -result {-0.950 1.275}

test turned-track-name "an unknown track is refused" -body {
    tu::track Q
} -returnCodes error -result {no track named Q}

# A via centre half a grid step off still leaves the metal1 pad 0.03 um
# over the cut at both ends (via.5a), as a centre on the grid does
proc via_overlaps {x y} {
    fresh
    tu::via1 $x $y
    foreach shape $::painted {
        lassign $shape layer x0 y0 x1 y1
        set edges($layer) [list $y0 $y1]
    }
    lassign $edges(m1) pad0 pad1
    lassign $edges(via1) cut0 cut1
    list [format %.3f [expr {$cut0 - $pad0}]] [format %.3f [expr {$pad1 - $cut1}]]
}

test turned-via-half-grid "a via1 centred half a grid step off keeps its pad 0.03 um over the cut" -body {
    concat [via_overlaps -0.68 32.2825] [via_overlaps -0.68 32.2805] [via_overlaps -0.68 32.28]
} -result {0.030 0.030 0.030 0.030 0.030 0.030}

# The same for an mcon along its pad's long side, which must keep
# 0.06 um (m1.5, with 0.03 um across it)
proc mcon_overlaps {x y} {
    fresh
    tu::mcon_pair $x $y
    foreach shape $::painted {
        lassign $shape layer x0 y0 x1 y1
        if {$x0 < 0} {
            set edges($layer) [list $y0 $y1]
        }
    }
    lassign $edges(m1) pad0 pad1
    lassign $edges(mcon) cut0 cut1
    list [format %.3f [expr {$cut0 - $pad0}]] [format %.3f [expr {$pad1 - $cut1}]]
}

test turned-mcon-half-grid "an mcon centred half a grid step off keeps its pad 0.06 um past the cut" -body {
    concat [mcon_overlaps -0.68 -0.9825] [mcon_overlaps -0.68 -0.9805] [mcon_overlaps -0.68 -0.98]
} -result {0.060 0.060 0.060 0.060 0.060 0.060}

cleanupTests
