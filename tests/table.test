# ----------------------------------------------------------------------
# table.test    Tests of the topology table's figure readers
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

cd [file join [file dirname [file normalize [info script]]] ..]
source design/sa_latch/candidates/table.tcl

# ----------------------------------------------------------------------
# Worst of a printed range
# ----------------------------------------------------------------------

test worst-range "the larger end of a range, in either order of names" -body {
    list [worst "sense tt: t_dout=4.4e-09, delay_ps=290.32..294.89, energy_fj=102.68..108.54" delay_ps] \
        [worst "sense tt: energy_fj=102.68..108.54, delay_ps=290.32..294.89" energy_fj]
} -result {294.9 108.5}

test worst-single "a single value" -body {
    worst "kickback tt: kick_up_mv=11.3, kickback_mv=11.3" kickback_mv
} -result 11.3

test worst-prefix "a name that ends another name is not taken for it" -body {
    list [worst "kickback tt: kick_up_mv=11.3, kick_down_mv=2.1" up_mv] \
        [worst "kickback tt: kick_down_mv=2.1, kickback_mv=11.3" kickback_mv]
} -result {none 11.3}

test worst-missing "a missing figure gives none" -body {
    worst "sense ss_hot: t_dout=4.4e-09, energy_fj=80.1" delay_ps
} -result none

test worst-garbled "a garbled figure gives none" -body {
    list [worst "sense tt: delay_ps=abc" delay_ps] [worst "sense tt: delay_ps=12x3" delay_ps]
} -result {none none}

# ----------------------------------------------------------------------
# Offset sigma
# ----------------------------------------------------------------------

test sigma-met "a met or missed row gives its sigma" -body {
    list [offset_sigma "row offset_sigma, met on the schematic: 8.863673 mV (at most 12)" 40] \
        [offset_sigma "row offset_sigma, missed on the schematic: 27.49346 mV (at most 12)" 40]
} -result {8.9 27.5}

test sigma-void "voided runs are counted" -body {
    offset_sigma "row offset_sigma, not measured: 40 of 40 runs gave no value: at tt" 40
} -result void:40

test sigma-garbled "text with no sigma is an error" -body {
    offset_sigma "SIGNOFF ERROR: cannot read signoff/sense_amp.toml" 40
} -returnCodes error -match glob -result "no offset sigma in: *"

cleanupTests
