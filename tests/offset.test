# ----------------------------------------------------------------------
# offset.test    Tests of the offset bench
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

set skewed tests/cases/sa_latch_skewed.spice

# ----------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------

# xmi2 is a quarter narrower, so every sample flips near -35 mV.  A
# swapped sign or a bisection that stops at a range end shows here.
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
