# ----------------------------------------------------------------------
# points.test    Tests of the layout at other size points
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
source [file join [file dirname [info script]] points.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

# Run tests/points.tcl on some points and return {exit_status output}.
# exec appends a line of its own to the output of a failed command, and
# it is dropped here.
proc points {args} {
    if {[catch {exec tclsh tests/points.tcl {*}$args 2>@1} text options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $text
        }
        regsub {\n?child process exited abnormally$} $text "" text
        return [list $status $text]
    }
    list 0 $text
}

proc result_line {text name} {
    if {![regexp -line "^point $name: (.*)\$" $text -> line]} {
        error "no line of point $name in: $text"
    }
    return $line
}

# Error message of a command, or "" when it returned
proc refusal {args} {
    if {[catch {uplevel 1 $args} message]} {
        return $message
    }
    return ""
}

proc report {name} {
    points::read_report tests/cases/points_report_$name.json
}

set clean {^[0-9]+\.[0-9]{3} x [0-9]+\.[0-9]{3} um, drc PASS, lvs PASS$}

# ----------------------------------------------------------------------
# Size points
# ----------------------------------------------------------------------

test points-long "a point wider and longer than iso6 is clean in DRC and LVS" -body {
    lassign [points long] status text
    list $status [regexp $clean [result_line $text long]]
} -result {0 1}

test points-short "a point under iso6 is clean in DRC and LVS" -body {
    lassign [points short] status text
    list $status [regexp $clean [result_line $text short]]
} -result {0 1}

# ----------------------------------------------------------------------
# Points that cannot be built
# ----------------------------------------------------------------------

# w_pass 0.82 um passes check_sizes, but each of its two fingers is
# 0.41 um
test points-narrow-finger "a pass finger under the kit minimum stops the layout" -body {
    lassign [points narrow] status text
    set line [result_line $text narrow]
    list $status \
        [regexp {^not judged, layout failed with exit 1: sa_latch_layout: \S*tests/cases/sa_latch_sizes_narrow\.tcl: strip pass: W = 0\.41 um is below the kit minimum} $line] \
        [file exists build/points/narrow/gds/sa_latch.gds]
} -result {1 1 0}

# iso5's latch PMOS of 0.7 um leaves no room between the two halves for
# its gate contacts, the first of the strips that do not fit
test points-wide-finger "a finger too wide for the pitch stops the layout" -body {
    lassign [points iso5] status text
    set line [result_line $text iso5]
    list $status \
        [regexp {^not judged, layout failed with exit 1: sa_latch_layout: strip latch_p: the inner gate contacts of the two halves lie under 0\.21 um apart} $line] \
        [file exists build/points/iso5/gds/sa_latch.gds]
} -result {1 1 0}

test points-missing-sizes "a point without a sizes file is not judged" -body {
    lassign [points absent] status text
    list $status [result_line $text absent]
} -result {1 {not judged, sizes file tests/cases/sa_latch_sizes_absent.tcl is missing}}

# ----------------------------------------------------------------------
# Reading of the report
# ----------------------------------------------------------------------

test points-report-pass "a failing bit cell leaves the amplifier's verdicts alone" -body {
    points::verdicts [report pass]
} -result {drc PASS lvs PASS}

test points-report-drc-fail "DRC items named by rule fail the amplifier" -body {
    points::verdicts [report drc_fail]
} -result {drc FAIL lvs PASS}

test points-report-no-item "a report without the amplifier's LVS item is not judged" -body {
    refusal points::verdicts [report no_lvs_item]
} -result {report has no lvs item of sa_latch}

test points-report-odd-status "an item that neither passed nor failed is not judged" -body {
    refusal points::verdicts [report odd_status]
} -result {report: lvs item sa_latch has status error}

test points-report-garbled "a cut-off report is not judged" -body {
    string match "report tests/cases/points_report_garbled.json cannot be read: *" \
        [refusal report garbled]
} -result 1

test points-report-missing "a missing report is not judged" -body {
    refusal report absent
} -result {no report tests/cases/points_report_absent.json}

test points-report-variant "a report of another variant is not judged" -body {
    refusal points::judge tests/cases/points_report_pass.json long build/points/long
} -result {report tests/cases/points_report_pass.json is not of variant sense_amp-long}

# ----------------------------------------------------------------------
# Sign-off exit status
# ----------------------------------------------------------------------

test points-exit-fail "exit 1 with a FAIL verdict goes on to the report" -body {
    refusal points::outcome "signoff failed with exit 1: SIGNOFF FAIL sense_amp-x" \
        "FAIL  drc\nSIGNOFF FAIL sense_amp-x (not signed off)"
} -result {}

test points-exit-crash "exit 1 without a verdict is not judged" -body {
    refusal points::outcome "signoff failed with exit 1: Traceback" "Traceback (most recent call last)"
} -result {signoff failed with exit 1: Traceback}

test points-exit-config "exit 2 is not judged" -body {
    refusal points::outcome "signoff failed with exit 2: SIGNOFF ERROR" "SIGNOFF ERROR sense_amp-x"
} -result {signoff failed with exit 2: SIGNOFF ERROR}

cleanupTests
