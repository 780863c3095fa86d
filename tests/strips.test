# ----------------------------------------------------------------------
# strips.test    Tests of the painted-strip layout procedures
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

# The planning procedures run without Magic
source layout/strips.tcl

proc exits_of {islands} {
    set st::rows [dict create]
    st::bar low ptap
    st::row test nfet 0.42 down $islands
    st::bar high ptap
    st::stack {low test high}
    st::plan_row test
    st::row_exits test
}

test strips-dummy-end "a dummy gate beside an end column on its net is tied there" -body {
    lmap exit [exits_of {{vss {vss 0.5} x1 {g1 0.5} tail}}] {lindex $exit 0}
} -result {x1 g1 tail}

test strips-dummy-middle "a gate on vss away from the row ends is refused" -body {
    exits_of {{x1 {g1 0.5} tail {vss 0.5} x2}}
} -returnCodes error -result {row test: a gate on vss must stand beside an end column on vss}

test strips-dummy-other-net "a gate on vss beside an end column on another net is refused" -body {
    exits_of {{x1 {vss 0.5} tail}}
} -returnCodes error -result {row test: a gate on vss must stand beside an end column on vss}

cleanupTests
