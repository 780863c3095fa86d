# ----------------------------------------------------------------------
# compare.test    Tests of the hand against extracted comparison
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source $root/sizing/lib/inputs.tcl
source $root/sizing/lib/compare.tcl

set hand sizing/tests/cases/compare_hand.tcl

proc report {name} {
    return sizing/tests/cases/compare_report_$name.json
}

# Row and verdict of each compared row, in order
proc verdicts {report hand} {
    lmap entry [compare::table $report $hand] {
        list [lindex $entry 0] [lindex $entry end]
    }
}

# Ratio of each compared row to five places
proc ratios {report hand} {
    lmap entry [compare::table $report $hand] {
        format %.5f [lindex $entry 4]
    }
}

# Exit status and output of the elmsense dispatcher, exec's own line of
# a failed command dropped
proc elmsense {args} {
    if {[catch {exec tclsh sizing/elmsense {*}$args 2>@1} text options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $text
        }
        regsub {\n?child process exited abnormally$} $text "" text
        return [list $status $text]
    }
    list 0 $text
}

# ----------------------------------------------------------------------
# Ratio limits
# ----------------------------------------------------------------------

test compare-verdict-limits "ratios at, just inside and just past both limits" -body {
    set ratios [list 1.0 1.4999 1.5 1.5001 0.6667 [expr {1 / 1.5}] [expr {100.0 / 150.0}] 0.6666]
    lmap ratio $ratios {compare::verdict $ratio}
} -result {ok ok ok miss ok ok ok miss}

test compare-over "every row 1.50015 times its hand figure misses" -body {
    list [ratios [report over] $hand] [verdicts [report over] $hand]
} -result {{1.50015 1.50015 1.50015} {{delay_tt miss} {delay_ss miss} {offset_sigma miss}}}

test compare-inside-upper "every row 1.4999 times its hand figure is ok" -body {
    list [ratios [report inside_upper] $hand] [verdicts [report inside_upper] $hand]
} -result {{1.49990 1.49990 1.49990} {{delay_tt ok} {delay_ss ok} {offset_sigma ok}}}

test compare-under "every row 0.6666 times its hand figure misses" -body {
    list [ratios [report under] $hand] [verdicts [report under] $hand]
} -result {{0.66660 0.66660 0.66660} {{delay_tt miss} {delay_ss miss} {offset_sigma miss}}}

test compare-inside-lower "every row 0.6667 times its hand figure is ok" -body {
    list [ratios [report inside_lower] $hand] [verdicts [report inside_lower] $hand]
} -result {{0.66670 0.66670 0.66670} {{delay_tt ok} {delay_ss ok} {offset_sigma ok}}}

test compare-edges "ratios of exactly 1.5 and 1/1.5 are ok" -body {
    verdicts [report edges] $hand
} -result {{delay_tt ok} {delay_ss ok} {offset_sigma ok}}

test compare-figures "hand and extracted figures in the units of the table" -body {
    lmap entry [compare::table [report inside_upper] $hand] {
        lrange $entry 0 3
    }
} -result {{delay_tt ps 200.0 299.98} {delay_ss ps 600.0 899.94} {offset_sigma mV 8.0 11.9992}}

# ----------------------------------------------------------------------
# Printed table
# ----------------------------------------------------------------------

test compare-main-ok "all rows ok prints the table and a summary and returns 0" -body {
    compare::main [list [report inside_lower] $hand]
} -result 0 -match regexp -output {delay_tt\s+ps\s+200\.00\s+133\.34\s+0\.667\s+ok
delay_ss\s+ps\s+600\.00\s+400\.02\s+0\.667\s+ok
offset_sigma\s+mV\s+8\.00\s+5\.33\s+0\.667\s+ok

compare: 3 of 3 rows within a ratio of 0\.667 to 1\.5
$}

test compare-main-miss "a miss prints its verdict and summary and still returns 0" -body {
    compare::main [list [report over] $hand]
} -result 0 -match regexp -output {delay_tt\s+ps\s+200\.00\s+300\.03\s+1\.500\s+miss
.*compare: 0 of 3 rows within a ratio of 0\.667 to 1\.5, miss on delay_tt, delay_ss, offset_sigma
$}

test compare-main-usage "three arguments are refused with 2" -body {
    compare::main {a b c}
} -result 2 -errorOutput "usage: elmsense compare ?REPORT? ?HAND?\n"

test compare-dispatcher "elmsense compare returns 0 on a miss and 2 on a missing report" -body {
    lassign [elmsense compare [report under] $hand] miss_status miss_text
    lassign [elmsense compare [report absent] $hand] absent_status absent_text
    list $miss_status [regexp -line {^compare: 0 of 3 rows} $miss_text] \
        $absent_status [regexp {compare_report_absent\.json: cannot read} $absent_text]
} -result {0 1 2 1}

# ----------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------

test compare-report-missing "a missing report returns 2 and names the file" -body {
    compare::main [list [report absent] $hand]
} -result 2 -match glob -errorOutput {compare: sizing/tests/cases/compare_report_absent.json: cannot read (*no such file*)
compare: not compared
}

test compare-report-garbled "a report cut off returns 2 and names the file" -body {
    compare::main [list [report garbled] $hand]
} -result 2 -match glob -errorOutput {compare: sizing/tests/cases/compare_report_garbled.json: not a JSON report (*)
compare: not compared
}

test compare-report-list "figures that are not a table return 2 and name the file" -body {
    compare::main [list [report list] $hand]
} -result 2 -errorOutput {compare: sizing/tests/cases/compare_report_list.json: the figures of the report are not a table
compare: not compared
}

test compare-report-no-row "a report without spec.offset_sigma returns 2 and names the file" -body {
    compare::main [list [report no_row] $hand]
} -result 2 -errorOutput {compare: sizing/tests/cases/compare_report_no_row.json: no figure spec.offset_sigma
compare: not compared
}

test compare-report-zero "a zero extracted figure returns 2 and names the file" -body {
    compare::main [list [report zero] $hand]
} -result 2 -errorOutput {compare: sizing/tests/cases/compare_report_zero.json: spec.delay_ss is 0, not a positive figure
compare: not compared
}

test compare-report-null "a null extracted figure returns 2 and names the file" -body {
    compare::main [list [report null] $hand]
} -result 2 -errorOutput {compare: sizing/tests/cases/compare_report_null.json: spec.delay_ss is "null", not a number
compare: not compared
}

test compare-hand-missing "a missing hand file returns 2 and names the file" -body {
    compare::main [list [report edges] sizing/tests/cases/compare_hand_absent.tcl]
} -result 2 -match glob -errorOutput {compare: sizing/tests/cases/compare_hand_absent.tcl: cannot read (*no such file*)
compare: not compared
}

test compare-hand-garbled "a hand file cut off returns 2 and names the file and line" -body {
    compare::main [list [report edges] sizing/tests/cases/compare_hand_garbled.tcl]
} -result 2 -errorOutput {compare: sizing/tests/cases/compare_hand_garbled.tcl:6: cannot parse "set hand(delay_ss"
compare: not compared
}

test compare-hand-no-row "a hand file without offset_sigma returns 2 and names the file" -body {
    compare::main [list [report edges] sizing/tests/cases/compare_hand_no_row.tcl]
} -result 2 -errorOutput {compare: sizing/tests/cases/compare_hand_no_row.tcl: no hand(offset_sigma)
compare: not compared
}

test compare-hand-negative "a negative hand figure returns 2 and names the file" -body {
    compare::main [list [report edges] sizing/tests/cases/compare_hand_negative.tcl]
} -result 2 -errorOutput {compare: sizing/tests/cases/compare_hand_negative.tcl: hand(delay_ss) is -600, not a positive figure
compare: not compared
}

test compare-hand-words "a hand figure in words returns 2 and names the file" -body {
    compare::main [list [report edges] sizing/tests/cases/compare_hand_words.tcl]
} -result 2 -errorOutput {compare: sizing/tests/cases/compare_hand_words.tcl: hand(offset_sigma) is "eight", not a number
compare: not compared
}

cleanupTests
