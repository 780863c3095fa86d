# ----------------------------------------------------------------------
# benches.test    Tests of the sense, kickback and standby benches
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

set single design/sa_latch/candidates/st1.spice

# ----------------------------------------------------------------------
# Kickback
# ----------------------------------------------------------------------

# The single-tail latch pulls its floating lines down as the input
# channels form, and barely up.
test kickback-down "kickback_mv takes a downward excursion" -body {
    set text [simulate kickback tt kick_single --schematic -D netlist=$single]
    lassign [figure $text kickback kick_down_mv] down_low down_high
    lassign [figure $text kickback kick_up_mv] up_low up_high
    lassign [figure $text kickback kickback_mv] kick_low kick_high
    list [expr {$down_low > 20}] [expr {$up_high < 0.5 * $down_low}] \
        [expr {abs($kick_high - $down_high) < 0.01}]
} -result {1 1 1}

# The isolated latch lifts its lines through the pass devices' gates as
# SAE rises, so here the worst excursion is upward.
test kickback-up "kickback_mv takes an upward excursion" -body {
    set text [simulate kickback tt kick_isolated --schematic]
    lassign [figure $text kickback kick_down_mv] down_low down_high
    lassign [figure $text kickback kick_up_mv] up_low up_high
    lassign [figure $text kickback kickback_mv] kick_low kick_high
    list [expr {$up_low > $down_high}] [expr {abs($kick_high - $up_high) < 0.01}]
} -result {1 1}

# ----------------------------------------------------------------------
# Sense
# ----------------------------------------------------------------------

test sense-both "delay_ps and energy_fj are printed for both reads" -body {
    set text [simulate sense tt sense_both --schematic]
    regexp -line {^sense [^:]*: .*$} $text line
    list [has_figure $text sense t_dout] [has_figure $text sense t_doutb] \
        [regexp {delay_ps=} $line] [regexp {energy_fj=} $line]
} -result {1 1 1 1}

# A netlist that is garbled or missing gives no figure and a failed run.
test sense-garbled "a garbled netlist gives no delay" -body {
    set text [simulate sense tt sense_garbled --schematic -D netlist=tests/cases/sa_latch_garbled.spice]
    list [has_figure $text sense delay_ps] [regexp {row delay_tt, not measured} $text]
} -result {0 1}

test sense-missing "a missing netlist gives no delay" -body {
    set text [simulate sense tt sense_missing --schematic -D netlist=tests/cases/no_such_netlist.spice]
    list [has_figure $text sense delay_ps] [regexp {there is no file} $text]
} -result {0 1}

# The split supplies must add up to the sense bench's own energies.
test energy-split-sum "the energy split adds up to energy_fj" -body {
    set text [simulate sense tt energy_sum]
    lassign [figure $text sense energy_fj] low high
    set split [exec tclsh design/sa_latch/candidates/energy_split.tcl]
    set totals {}
    foreach cycle {1 2} {
        regexp -line "^$cycle\\s.*\\s(\\S+)\$" $split -> total
        lappend totals $total
    }
    lassign [lsort -real $totals] least most
    list [expr {abs($least - $low) < 0.2}] [expr {abs($most - $high) < 0.2}]
} -result {1 1}

# ----------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------

# A quarter tail must slow the ss read, never crash it.
test tail-quarter-log "the tail_quarter copy simulates with no ngspice error" -body {
    set copy [faulty_copy tail_quarter {netlist}]
    set text [exec_in $copy simulate sense ss_hot tail_quarter --schematic]
    set logs [glob -nocomplain $copy/build/tests/tail_quarter/spec/sense/*/run.log]
    set errors 0
    foreach log $logs {
        set channel [open $log]
        incr errors [regexp -all -line {^Error|error:} [read $channel]]
        close $channel
    }
    lassign [figure $text sense delay_ps] low high
    list [llength $logs] $errors [expr {$low > 0}]
} -result {1 0 1}

cleanupTests
