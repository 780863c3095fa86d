# ----------------------------------------------------------------------
# benches.test    Tests of the sense, kickback, read path and cell benches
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

# A stand-in steps both lines up through 10 fF about 430 ps after SAE, so
# the whole SAE window and the 100 fF lines are both seen.  By charge
# sharing the step is 1.8 V x 10/(10 + 100) = 163.6 mV; 200 fF lines
# would give 86 mV and a window of 100 ps nothing.
test kickback-late "a late kick on 100 fF lines matches charge sharing" -body {
    set text [simulate kickback tt kick_late --schematic -D netlist=tests/cases/sa_latch_late_kick.spice]
    list [near $text kickback kickback_mv 163.6 5] [near $text kickback window_ps 1000 1] \
        [near $text kickback cbl_ff 100 0.01]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Sense
# ----------------------------------------------------------------------

test sense-both "delay_ps and energy_fj are printed for both reads" -body {
    set text [simulate sense tt sense_both --schematic]
    regexp -line {^sense [^:]*: .*$} $text line
    list [has_figure $text sense t_dout] [has_figure $text sense t_doutb] \
        [regexp {delay_ps=} $line] [regexp {energy_fj=} $line]
} -result {1 1 1 1}

# The first read starts from the operating point, after an idle time
# with SAE low, and its delay is one of those judged
test sense-idle "the first read after idle is among the delays judged" -body {
    set text [simulate sense tt sense_idle --schematic]
    lassign [figure $text sense delay_idle_ps] idle -
    lassign [figure $text sense delay_ps] low high
    list [has_figure $text sense t_doutb0] [expr {$idle > 0 && $idle >= $low && $idle <= $high}] \
        [llength [logged sense_idle sense tt delay_ps]]
} -result {1 1 3}

# The delay is timed between 50% crossings, on an SAE edge of 50 ps from
# 10% to 90%, with 100 mV on 100 fF lines and 5 fF on each output.
test sense-conditions "the sense bench runs at the conditions of the specification" -body {
    set text [simulate sense tt sense_conditions --schematic]
    list [near $text sense cross_vdd 0.5 0.001] [near $text sense sae_edge_ps 50 0.5] \
        [near $text sense dvin_mv 100 0.5] [near $text sense cbl_ff 100 0.01] \
        [near $text sense cload_ff 5 0.001]
} -result {1 1 1 1 1}

# Both outputs of a stand-in follow SAE through two small inverters, so
# each charges once a cycle: 5 fF of load and about 3.7 fF of gates and
# junctions, 2 x 8.7 fF x (1.8 V)^2 = 56 fJ.  A 0.5 fF load gives about
# 27 fJ and a halved energy 26 fJ.
test sense-energy-hand "the energy of a known load matches C V^2" -body {
    set text [simulate sense tt sense_buffer --schematic -D netlist=tests/cases/sa_latch_buffer.spice]
    near $text sense energy_fj 56 14
} -result 1

# A netlist that is garbled or missing gives no figure and a failed run.
test sense-garbled "a garbled netlist gives no delay" -body {
    set text [simulate sense tt sense_garbled --schematic -D netlist=tests/cases/sa_latch_garbled.spice]
    list [has_figure $text sense delay_ps] [regexp {row delay_tt, not measured} $text]
} -result {0 1}

test sense-missing "a missing netlist gives no delay" -body {
    set text [simulate sense tt sense_missing --schematic -D netlist=tests/cases/no_such_netlist.spice]
    list [has_figure $text sense delay_ps] [regexp {there is no file} $text]
} -result {0 1}

# The three PMOS groups must draw nearly all of the sense bench's own
# energy.  The rest (well and junction charge) was -1.0 and 0.8 fJ.
test energy-split-sum "the energy split accounts for energy_fj" -body {
    set text [simulate sense tt energy_sum]
    lassign [figure $text sense energy_fj] low high
    set split [exec tclsh design/sa_latch/candidates/energy_split.tcl]
    set totals {}
    set rest 0
    foreach cycle {1 2} {
        regexp -line "^$cycle\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\$" $split -> \
            precharge latch output other total
        lappend totals $total
        set rest [expr {max($rest, abs($other))}]
    }
    lassign [lsort -real $totals] least most
    list [expr {abs($least - $low) < 0.2}] [expr {abs($most - $high) < 0.2}] [expr {$rest < 2}]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Misread
# ----------------------------------------------------------------------

# The misread rows draw 40 samples, which the tests leave out: each
# case runs the one nominal point of its corner.
proc column {name} {
    return tests/cases/sa_column_$name.spice
}

# Reads in the committed deck, one "Read N" comment each
proc deck_reads {} {
    set channel [open benches/misread.sp]
    set text [read $channel]
    close $channel
    regexp -all -line {^\* Read [0-9]+:} $text
}
set reads [deck_reads]

# The committed deck is the generator's output.  The copy lies in
# another folder, so its path to the conditions file differs.
test misread-deck-current "benches/misread.sp is what its generator writes" -body {
    file mkdir build/tests/deck
    exec tclsh benches/misread_deck.tcl build/tests/deck/misread.sp
    set texts {}
    foreach path {build/tests/deck/misread.sp benches/misread.sp} {
        set channel [open $path]
        lappend texts [regsub -line {^\.include \S+/spec/sense_amp\.spec$} [read $channel] {.include CONDITIONS}]
        close $channel
    }
    string equal {*}$texts
} -result 1

# A read of one cell, a write of the opposite data to another cell of
# the same column and a read of the first cell: the amplifier holds the
# second read's data through the write.  The schedule must hold it in
# both polarities on both columns.
test misread-deck-held-data "the schedule reads held data after an opposite write, each column and polarity" -body {
    set channel [open benches/misread_deck.tcl]
    set text [read $channel]
    close $channel
    regexp {set pairs \{\n(.*?)\n\}} $text -> pairs
    set found {}
    for {set index 1} {$index < [llength $pairs]} {incr index} {
        lassign [lindex $pairs [expr {$index - 1}]] - low_before read_before
        lassign [lindex $pairs $index] written low read
        if {$written == $read && $read == $read_before && $low == $low_before} {
            lappend found $read$low
        }
    }
    lsort -unique $found
} -result {00 01 10 11}

# A read right after a read of the same column, with no write phase
# between, develops the opposite data; the schedule must hold it in both
# polarities on both columns, and the deck must judge it tsae after its
# own SAE edge, tread after the read before it
test misread-deck-back-to-back "the schedule reads opposite data back to back, each column and polarity" -body {
    set channel [open benches/misread_deck.tcl]
    set text [read $channel]
    close $channel
    regexp {set pairs \{\n(.*?)\n\}} $text -> pairs
    set found {}
    for {set index 1} {$index < [llength $pairs]} {incr index} {
        lassign [lindex $pairs [expr {$index - 1}]] - low_before read_before
        lassign [lindex $pairs $index] written low read
        if {$written eq "-" && $read == $read_before && $low != $low_before} {
            lappend found $read$low
        }
    }
    set channel [open benches/misread.sp]
    set deck [read $channel]
    close $channel
    set rises [regexp -all -inline -line {^let t_sae = tstart\+[0-9]+\*tpair\+[0-9]+\*tread-thold$} $deck]
    list [lsort -unique $found] [llength $rises] [lindex $rises 4] [lindex $rises 6]
} -result [list {00 01 10 11} $reads {let t_sae = tstart+4*tpair+1*tread-thold} {let t_sae = tstart+5*tpair+2*tread-thold}]

# The reads-only study deck keeps the write driver and every word line
# off, and reads the same schedule
test misread-deck-reads "the reads-only deck never writes" -body {
    file mkdir build/tests/deck_reads
    exec tclsh benches/misread_deck.tcl -reads build/tests/deck_reads/misread.sp
    set channel [open build/tests/deck_reads/misread.sp]
    set text [read $channel]
    close $channel
    set sources {}
    foreach name {vwrite vwl0 vwl1 vwl2 vwl3} {
        set points missing
        regexp -line "^$name \\S+ 0 pwl\\(\n\\+ (.*)\n\\+ \\)" $text -> points
        lappend sources [string trim $points]
    }
    list $sources [regexp -all -line {^\* Read [0-9]+:} $text]
} -result [list {{0 0} {0 0} {0 0} {0 0} {0 0}} $reads]

test misread-deck-option "the generator refuses an unknown option" -body {
    list [catch {exec tclsh benches/misread_deck.tcl -write build/tests/misread_bad.sp} text] \
        [regexp {unknown option -write} $text] [file exists build/tests/misread_bad.sp]
} -result {1 1 0}

# The summary line of a misread run stops short of its last figures, so
# these tests read the run's log: least and greatest of a name, and
# whether both lie within a tolerance of a target
proc span {out name} {
    set values [logged $out misread tt $name]
    list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
}

proc within_span {out name target tolerance} {
    lassign [span $out $name] low high
    expr {abs($low - $target) <= $tolerance && abs($high - $target) <= $tolerance}
}

# Each line is brought to 100 fF with the slice's own capacitance, the
# developed differential lands on 100 mV, and every read of the
# schematic slice is right.  By hand the amplifier sees the developed
# differential less what the mux has not yet passed at SAE, so its
# margin lies a little under 100 mV; a factor of 2 or a turned sign
# falls outside.
test misread-conditions "the misread bench runs at the conditions of the specification" -body {
    simulate misread tt misread_conditions --schematic --samples 0
    lassign [span misread_conditions margin_mv] least -
    lassign [span misread_conditions drawn_ff] low high
    list [within_span misread_conditions cbl_ff 100 0.01] [within_span misread_conditions dvin_mv 100 0.6] \
        [within_span misread_conditions misreads 0 0] [expr {$least > 95 && $least < 100.6}] \
        [expr {$low > 1 && $high < 20}]
} -result {1 1 1 1 1}

test misread-swapped-outputs "crossed outputs misread every read with the margin kept" -body {
    simulate misread tt misread_swapped --schematic --samples 0 -D netlist=[column swapped_outputs]
    lassign [span misread_swapped margin_mv] least -
    list [within_span misread_swapped misreads $reads 0] [expr {$least > 95}]
} -result {1 1}

test misread-crossed-mux "a crossed mux gives a negative margin and misreads every read" -body {
    simulate misread tt misread_crossed --schematic --samples 0 -D netlist=[column crossed_mux]
    lassign [span misread_crossed margin_mv] least -
    lassign [span misread_crossed read_margin_mv] low high
    list [within_span misread_crossed misreads $reads 0] [expr {$least < -95 && $least > -100.6}] [expr {$high < 0}]
} -result {1 1 1}

test misread-slow-outputs "outputs that stay under half the supply count as misreads" -body {
    simulate misread tt misread_slow --schematic --samples 0 -D netlist=[column slow_outputs]
    lassign [span misread_slow margin_mv] least -
    list [within_span misread_slow misreads $reads 0] [expr {$least > 95}]
} -result {1 1}

# 20 fF added on bl0 inside the slice: the bench finds it in the drawn
# capacitance and still brings every line to 100 fF
test misread-drawn-load "a known load on one line appears in its drawn capacitance" -body {
    simulate misread tt misread_plain --schematic --samples 0
    simulate misread tt misread_heavy --schematic --samples 0 -D netlist=[column heavy_bl0]
    lassign [span misread_plain drawn_ff] plain_low plain_high
    lassign [span misread_heavy drawn_ff] heavy_low heavy_high
    list [expr {abs(($heavy_high - $plain_high) - 20) < 0.1}] \
        [expr {abs($heavy_low - $plain_low) < 0.1}] [within_span misread_heavy cbl_ff 100 0.01]
} -result {1 1 1}

test misread-missing "a missing slice netlist gives no misread count" -body {
    set text [simulate misread tt misread_missing --schematic --samples 0 -D netlist=tests/cases/no_such_netlist.spice]
    list [catch {logged misread_missing misread tt misreads}] [regexp {there is no file} $text]
} -result {1 1}

# ----------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------

# Every cell of the schematic slice is written and read back in four
# patterns.  By hand a cell drawing its tt read current of about 130 uA
# for the 0.5 ns development moves a line of about 110 fF by some
# 0.6 V, less as the line falls and the current with it, so the least
# margin at the amplifier lies between 300 mV and 600 mV.
test pattern-conditions "the pattern bench reads every cell right on the schematic slice" -body {
    simulate pattern tt pattern_conditions --schematic --samples 0
    set least [lindex [logged pattern_conditions pattern tt margin_mv] 0]
    set loads [logged pattern_conditions pattern tt cbl_ff]
    list [logged pattern_conditions pattern tt errors] \
        [expr {[tcl::mathfunc::min {*}$loads] > 99.99 && [tcl::mathfunc::max {*}$loads] < 100.01}] \
        [expr {$least > 300 && $least < 600}]
} -result {0 1 1}

test pattern-swapped-outputs "crossed outputs give an error on every read" -body {
    simulate pattern tt pattern_swapped --schematic --samples 0 -D netlist=[column swapped_outputs]
    logged pattern_swapped pattern tt errors
} -result 32

# With 2 pF on each output a run of reads of one value leaves the
# output charged from the last, so the stand-in with loaded outputs is
# not used here
test pattern-weak-outputs "outputs held under half the supply count as errors" -body {
    simulate pattern tt pattern_weak --schematic --samples 0 -D netlist=[column weak_outputs]
    logged pattern_weak pattern tt errors
} -result 32

test pattern-missing "a missing slice netlist gives no error count" -body {
    set text [simulate pattern tt pattern_missing --schematic --samples 0 -D netlist=tests/cases/no_such_netlist.spice]
    list [has_figure $text pattern errors] [regexp {there is no file} $text]
} -result {0 1}

# ----------------------------------------------------------------------
# Cell margins
# ----------------------------------------------------------------------

# The read margin lies under the hold margin, and the write margin
# between zero and the supply, with the cell in the state the write
# sweep needs
test cell-margins-order "the margins of the schematic cell are ordered" -body {
    set text [simulate cell_margins tt cell_margins_order --schematic --samples 0]
    lassign [figure $text cell_margins hold_snm_mv] hold -
    lassign [figure $text cell_margins read_snm_mv] read -
    lassign [figure $text cell_margins write_margin_mv] write -
    list [expr {$read > 0 && $read < $hold}] [expr {$hold < 900}] \
        [expr {$write > 0 && $write < 1800}] [near $text cell_margins q_start_vdd 1 0.01]
} -result {1 1 1 1}

# ----------------------------------------------------------------------
# Standby
# ----------------------------------------------------------------------

test standby-levels "standby holds SAE and both outputs low and the lines at VDD" -body {
    set text [simulate standby tt standby_levels]
    lassign [figure $text standby out_vdd] low high
    list [near $text standby sae_vdd 0 0.001] [expr {$high < 0.05}] [near $text standby bl_vdd 1 0.001]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------

# A long tail must slow the ss read, never crash it.
test tail-long-log "the tail_long copy simulates with no ngspice error" -body {
    set copy [faulty_copy tail_long {netlist}]
    set text [exec_in $copy simulate sense ss_hot tail_long --schematic]
    set logs [glob -nocomplain $copy/build/tests/tail_long/spec/sense/*/run.log]
    set errors 0
    foreach log $logs {
        set channel [open $log]
        incr errors [regexp -all -line {^Error|error:} [read $channel]]
        close $channel
    }
    lassign [figure $text sense delay_ps] low high
    list [llength $logs] $errors [expr {$low > 0}]
} -result {1 0 1}

# A quarter tail must slow the ss read on the schematic, never crash it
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
    set channel [open $copy/build/netlist/sa_latch.spice]
    set tails [regexp -all -line {^XMT[0-9]+ tail sae vss vss } [read $channel]]
    close $channel
    lassign [figure $text sense delay_ps] low high
    list [llength $logs] $errors $tails [expr {$low > 0}]
} -result {1 0 1 1}

cleanupTests
