# ----------------------------------------------------------------------
# symmetry.test    Tests of the matched-pair symmetry check
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

set fixture tests/fixtures/sa_latch_first_rc.spice

# Run the check on a netlist and return {exit_status output}.  exec
# appends a line of its own to the output of a failed command, and it
# is dropped here.
proc check {netlist args} {
    if {[catch {exec tclsh layout/check_symmetry.tcl $netlist {*}$args 2>@1} text options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $text
        }
        regsub {\n?child process exited abnormally$} $text "" text
        return [list $status $text]
    }
    list 0 $text
}

proc case {name} {
    return tests/cases/symmetry_$name.spice
}

# PASS or FAIL of each pair in order, then the last line's verdict
proc verdicts {text} {
    set found {}
    foreach pair {q/qb x1/x2 g1/g2 dout/doutb bl/blb} {
        if {![regexp -line "^$pair\\s+(PASS|FAIL)" $text -> verdict]} {
            error "no verdict of $pair in: $text"
        }
        lappend found $verdict
    }
    if {![regexp {symmetry: (PASS|FAIL)$} $text -> verdict]} {
        error "no final verdict in: $text"
    }
    lappend found $verdict
}

# Table row of one pair as {first second difference worst net}
proc row {text pair} {
    set pattern "^$pair\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)$"
    if {![regexp -line $pattern $text -> first second difference worst net]} {
        error "no row of $pair in: $text"
    }
    list $first $second $difference $worst $net
}

# Total of a net in fF summed by awk, independent of the check
proc hand_total {netlist net} {
    set program {
        function base(name) { sub(/__.*/, "", name); return name }
        /^[Cc]/ {
            one = base($2); two = base($3)
            if ((one == net) != (two == net)) sum += $4
        }
        END { printf "%.6f", sum * 1e15 }
    }
    exec awk -v net=$net $program $netlist
}

proc printed_verdict {text} {
    regexp -line {^symmetry: (PASS|FAIL)$} $text
}

# ----------------------------------------------------------------------
# Mirrored pairs
# ----------------------------------------------------------------------

test symmetry-mirrored "a mirrored netlist split into pieces passes" -body {
    lassign [check [case mirrored]] status text
    list $status {*}[verdicts $text] [row $text q/qb] [row $text x1/x2]
} -result {0 PASS PASS PASS PASS PASS PASS {4.965 4.965 0.00 0.000 -} {2.135 2.135 0.00 0.000 -}}

test symmetry-pieces "pieces that balance only after summing pass" -body {
    lassign [check [case pieces]] status text
    list $status {*}[verdicts $text] [lrange [row $text q/qb] 0 1] [lrange [row $text x1/x2] 0 1]
} -result {0 PASS PASS PASS PASS PASS PASS {4.965 4.965} {2.135 2.135}}

# ----------------------------------------------------------------------
# Totals
# ----------------------------------------------------------------------

test symmetry-total-over-first "x1 3.05% above x2 fails" -body {
    lassign [check [case total_over_first]] status text
    list $status {*}[verdicts $text] [lindex [row $text x1/x2] 2] \
        [regexp -line {^x1/x2\s+FAIL\s+totals differ by 3\.05% \(limit 3%\)$} $text]
} -result {1 PASS FAIL PASS PASS PASS FAIL +3.05 1}

test symmetry-total-under-first "x1 2.95% above x2 passes" -body {
    lassign [check [case total_under_first]] status text
    list $status {*}[verdicts $text] [lindex [row $text x1/x2] 2]
} -result {0 PASS PASS PASS PASS PASS PASS +2.95}

test symmetry-total-over-second "x2 3.05% above x1 fails" -body {
    lassign [check [case total_over_second]] status text
    list $status {*}[verdicts $text] [lindex [row $text x1/x2] 2] \
        [regexp -line {^x1/x2\s+FAIL\s+totals differ by 3\.05% \(limit 3%\)$} $text]
} -result {1 PASS FAIL PASS PASS PASS FAIL -3.05 1}

test symmetry-total-under-second "x2 2.95% above x1 passes" -body {
    lassign [check [case total_under_second]] status text
    list $status {*}[verdicts $text] [lindex [row $text x1/x2] 2]
} -result {0 PASS PASS PASS PASS PASS PASS -2.95}

# ----------------------------------------------------------------------
# Mirrored couplings
# ----------------------------------------------------------------------

test symmetry-coupling-over-first "q to sae 0.105 fF above qb to sae fails" -body {
    lassign [check [case coupling_over_first]] status text
    list $status {*}[verdicts $text] [lrange [row $text q/qb] 3 4] \
        [regexp -line {^q/qb\s+FAIL\s+coupling to sae differs by 0\.105 fF \(limit 0\.1 fF\)$} $text]
} -result {1 FAIL PASS PASS PASS PASS FAIL {+0.105 sae} 1}

test symmetry-coupling-under-first "q to sae 0.095 fF above qb to sae passes" -body {
    lassign [check [case coupling_under_first]] status text
    list $status {*}[verdicts $text] [lrange [row $text q/qb] 3 4]
} -result {0 PASS PASS PASS PASS PASS PASS {+0.095 sae}}

test symmetry-coupling-over-second "qb to sae 0.105 fF above q to sae fails" -body {
    lassign [check [case coupling_over_second]] status text
    list $status {*}[verdicts $text] [lrange [row $text q/qb] 3 4] \
        [regexp -line {^q/qb\s+FAIL\s+coupling to sae differs by 0\.105 fF \(limit 0\.1 fF\)$} $text]
} -result {1 FAIL PASS PASS PASS PASS FAIL {-0.105 sae} 1}

test symmetry-coupling-under-second "qb to sae 0.095 fF above q to sae passes" -body {
    lassign [check [case coupling_under_second]] status text
    list $status {*}[verdicts $text] [lrange [row $text q/qb] 3 4]
} -result {0 PASS PASS PASS PASS PASS PASS {-0.095 sae}}

# ----------------------------------------------------------------------
# First layout
# ----------------------------------------------------------------------

test symmetry-first-layout "the first layout, not mirrored, fails" -body {
    lassign [check $fixture] status text
    list $status {*}[verdicts $text] \
        [regexp -line {^x1/x2\s+FAIL\s+totals differ by 47\.5\d%} $text]
} -result {1 FAIL FAIL FAIL PASS PASS FAIL 1}

# The previous reading was 2.13 fF on x1 and 1.45 fF on x2.  A 1%
# tolerance catches a lost or doubled piece.
test symmetry-hand-sum "x1 and x2 of the first layout match an awk sum" -body {
    lassign [check $fixture] status text
    lassign [row $text x1/x2] first second
    set hand_first  [hand_total $fixture x1]
    set hand_second [hand_total $fixture x2]
    list [expr {abs($first - $hand_first) <= 0.01 * $hand_first}] \
        [expr {abs($second - $hand_second) <= 0.01 * $hand_second}] \
        [expr {abs($hand_first - 2.13) <= 0.01}] \
        [expr {abs($hand_second - 1.45) <= 0.01}]
} -result {1 1 1 1}

# ----------------------------------------------------------------------
# Pairs given on the command line, as for the amplifier in the slice
# ----------------------------------------------------------------------

# The x pair named the other way round and first: the rows follow the
# names, and x2 is now the first member, 3.05% below x1
test symmetry-pairs-given "pairs named on the command line are the ones checked" -body {
    lassign [check [case total_over_first] "x2 x1 q qb g1 g2 dout doutb bl blb"] status text
    list $status [lrange [row $text x2/x1] 0 2] [regexp -line {^x2/x1\s+FAIL} $text] \
        [regexp -line {^q/qb\s+PASS} $text] [regexp -line {^x1/x2} $text] [printed_verdict $text]
} -result {1 {2.135 2.200 -3.05} 1 1 0 1}

# A pair left out makes its nets their own mirrors, so q's coupling to
# g1 is held against qb's coupling to g1, not to g2
test symmetry-pairs-left-out "a pair left out is not mirrored" -body {
    lassign [check [case mirrored] "q qb x1 x2"] status text
    list $status [regexp -line {^q/qb\s+FAIL\s+coupling to g1} $text] [printed_verdict $text]
} -result {1 1 1}

test symmetry-pairs-odd "an odd number of pair names is not checked" -body {
    lassign [check [case mirrored] "q qb x1"] status text
    list $status [regexp {pairs: "q qb x1" is not a list of pairs of net names} $text] \
        [printed_verdict $text]
} -result {2 1 0}

test symmetry-pairs-twice "a net named twice is not checked" -body {
    lassign [check [case mirrored] "q qb q x2"] status text
    list $status [regexp {pairs: a net is named twice} $text] [printed_verdict $text]
} -result {2 1 0}

test symmetry-pairs-bad-name "a pair name that is not a net name is not checked" -body {
    lassign [check [case mirrored] "q qb x-1 x2"] status text
    list $status [regexp {pairs: "x-1" is not a net name} $text] [printed_verdict $text]
} -result {2 1 0}

test symmetry-pairs-absent "a named pair net absent from the netlist is not checked" -body {
    lassign [check [case mirrored] "q qb xl_x1 x2"] status text
    list $status [regexp {pair net xl_x1 does not appear in subcircuit sa_latch} $text] \
        [printed_verdict $text]
} -result {2 1 0}

# ----------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------

test symmetry-missing-file "a missing netlist is not checked" -body {
    lassign [check [case absent]] status text
    list $status \
        [regexp {check_symmetry: tests/cases/symmetry_absent\.spice: cannot read the netlist} $text] \
        [printed_verdict $text]
} -result {2 1 0}

test symmetry-garbled-value "a capacitor value that is not a number is not checked" -body {
    lassign [check [case garbled_value]] status text
    list $status \
        [regexp {symmetry_garbled_value\.spice:26: capacitor Cw6 value "2\.0x" is not a number} $text] \
        [printed_verdict $text]
} -result {2 1 0}

test symmetry-garbled-fields "a capacitor line with a node dropped is not checked" -body {
    lassign [check [case garbled_fields]] status text
    list $status \
        [regexp {symmetry_garbled_fields\.spice:26: capacitor Cw6 has 3 fields} $text] \
        [printed_verdict $text]
} -result {2 1 0}

test symmetry-no-pair-net "a netlist without g2 is not checked" -body {
    lassign [check [case no_pair_net]] status text
    list $status \
        [regexp {symmetry_no_pair_net\.spice:4: pair net g2 does not appear in subcircuit sa_latch} $text] \
        [printed_verdict $text]
} -result {2 1 0}

test symmetry-no-subckt "a netlist without .subckt is not checked" -body {
    lassign [check [case no_subckt]] status text
    list $status \
        [regexp {symmetry_no_subckt\.spice: no \.subckt line} $text] \
        [printed_verdict $text]
} -result {2 1 0}

test symmetry-no-ends "a netlist cut before .ends is not checked" -body {
    lassign [check [case no_ends]] status text
    list $status \
        [regexp {symmetry_no_ends\.spice:5: \.subckt sa_latch has no \.ends} $text] \
        [printed_verdict $text]
} -result {2 1 0}

test symmetry-unextracted "a netlist without capacitors is not checked" -body {
    lassign [check [case unextracted]] status text
    list $status \
        [regexp {symmetry_unextracted\.spice:5: pair net q carries no capacitance} $text] \
        [printed_verdict $text]
} -result {2 1 0}

cleanupTests
