# ----------------------------------------------------------------------
# offset.test    Tests of the offset bench
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

set skewed tests/cases/sa_latch_skewed.spice
set slow   tests/cases/sa_latch_slow.spice
set ideal  tests/cases/sa_latch_ideal.spice
set half   tests/cases/sa_latch_half_swing.spice

# ----------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------

# xmi2 is a quarter narrower, so the offset of every sample lies near
# -35 mV.  A swapped sign or a bisection that stops at a range end shows
# here.
test offset-known "a known offset is found with its sign" -body {
    set text [simulate offset tt offset_known --schematic --samples 3 -D netlist=$skewed]
    lassign [figure $text offset offset_mv] low high
    list [expr {$low > -60 && $high < -20}]
} -result {1}

test offset-narrow "a range short of the offset prints nothing" -body {
    set text [simulate offset tt offset_narrow --schematic --samples 3 -D netlist=$skewed \
                  --at vlo=-0.02 --at vhi=0.02]
    list [has_figure $text offset d_lo] [has_figure $text offset offset_mv] \
        [regexp {row offset_sigma, not measured: 3 of 3 runs gave no value} $text]
} -result {1 0 1}

# The stand-in decides every read, so the search never splits and costs
# the two range ends and one bisection of 12 steps.
test offset-transients "a decided amplifier costs at most 14 transients" -body {
    set text [simulate offset tt offset_transients --schematic --samples 0 -D netlist=$ideal]
    lassign [figure $text offset transients] count
    lassign [figure $text offset deadband_mv] deadband
    list [expr {$count <= 14}] [near $text offset offset_mv 12 0.1] [expr {$deadband < 0.1}]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Dead band
# ----------------------------------------------------------------------

# The slowed copy leaves reads near its trip point undecided at the end
# of the SAE window, while the skew still sets the sign of the offset.
test offset-dead-band "a slow amplifier gives a wide dead band around a skewed offset" -body {
    set text [simulate offset tt offset_slow --schematic --samples 3 -D netlist=$slow]
    lassign [figure $text offset deadband_mv] deadband_low deadband_high
    lassign [figure $text offset offset_mv] offset_low offset_high
    list [expr {$deadband_low > 50}] [expr {$offset_high < -20}]
} -result {1 1}

test offset-edges "the upper edge lies above the lower and the offset between them" -body {
    set text [simulate offset tt offset_edges --schematic --samples 0 -D netlist=$slow]
    lassign [figure $text offset upper_mv] upper
    lassign [figure $text offset lower_mv] lower
    lassign [figure $text offset offset_mv] offset
    lassign [figure $text offset deadband_mv] deadband
    lassign [figure $text offset transients] count
    list [expr {$deadband > 10}] [expr {$lower < $offset && $offset < $upper}] \
        [expr {abs($deadband - 0.5 * ($upper - $lower)) < 0.01}] \
        [expr {abs($offset - 0.5 * ($upper + $lower)) < 0.01}] \
        [expr {$count > 14 && $count <= 25}]
} -result {1 1 1 1 1}

# At 1.2 V the extracted amplifier is slow near its trip point, yet the
# range ends decide within the window at ff_cold.
test offset-low-vdd "the extracted layout gives an offset and a dead band at 1.2 V" -body {
    set text [simulate offset ff_cold offset_low_vdd --samples 3 --at vdd=1.2]
    lassign [figure $text offset deadband_mv] deadband_low deadband_high
    list [has_figure $text offset offset_mv] [expr {$deadband_low > 0}]
} -result {1 1}

# ----------------------------------------------------------------------
# Decision threshold
# ----------------------------------------------------------------------

# The outputs stop near half VDD, so no read reaches 0.8 VDD and the
# range ends void every sample.
test offset-half-swing "outputs that swing half way give no offset" -body {
    set text [simulate offset tt offset_half --schematic --samples 3 -D netlist=$half]
    lassign [figure $text offset d_hi] swing_low swing_high
    list [expr {$swing_low > 0.3 && $swing_high < 1.44}] [has_figure $text offset offset_mv] \
        [regexp {row offset_sigma, not measured: 3 of 3 runs gave no value} $text]
} -result {1 0 1}

# ----------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------

# q is shorted to its neighbour in the layout, so no read is ever decided
# and no sample may give an offset.
test offset-latch-short "the offset bench fails on the latch_short copy" -body {
    set copy [faulty_copy latch_short {netlist gds}]
    set text [exec_in $copy simulate offset tt offset_short --samples 3]
    list [has_figure $text offset offset_mv] \
        [regexp {row offset_sigma, not measured: 3 of 3 runs gave no value} $text]
} -result {0 1}

cleanupTests
