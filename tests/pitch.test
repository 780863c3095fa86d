# ----------------------------------------------------------------------
# pitch.test    Tests of the amplifier pitch check
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

# Run the check on a report and return {exit_status output}
proc check {report} {
    if {[catch {exec tclsh layout/check_pitch.tcl $report 2>@1} text options]} {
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
    return tests/cases/pitch_$name.json
}

proc verdict {text} {
    if {[regexp -line {^pitch: (PASS|FAIL|not checked)} $text -> verdict]} {
        return $verdict
    }
    return none
}

# ----------------------------------------------------------------------
# Widths
# ----------------------------------------------------------------------

test pitch-at "an amplifier exactly two cells wide passes" -body {
    lassign [check [case at]] status text
    list $status [verdict $text]
} -result {0 PASS}

test pitch-over "an amplifier 5 nm past two cells fails" -body {
    lassign [check [case over]] status text
    list $status [verdict $text] [regexp {0\.005 um wider} $text]
} -result {1 FAIL 1}

test pitch-cell-under "a bit cell 5 nm narrower fails the same amplifier" -body {
    lassign [check [case cell_under]] status text
    list $status [verdict $text] [regexp {pitch of 2 columns 2\.930 um} $text]
} -result {1 FAIL 1}

# ----------------------------------------------------------------------
# Reports that cannot be checked
# ----------------------------------------------------------------------

test pitch-missing "a missing report is not checked" -body {
    lassign [check [case missing]] status text
    list $status [verdict $text] [regexp {cannot read the report} $text]
} -result {2 {not checked} 1}

test pitch-garbled "a cut JSON report is not checked" -body {
    lassign [check [case garbled]] status text
    list $status [verdict $text] [regexp {not a JSON report} $text]
} -result {2 {not checked} 1}

test pitch-no-figures "a report without figures is not checked" -body {
    lassign [check [case no_figures]] status text
    list $status [verdict $text] [regexp {has no figures} $text]
} -result {2 {not checked} 1}

test pitch-no-amplifier "a report without the amplifier width is not checked" -body {
    lassign [check [case no_amplifier]] status text
    list $status [verdict $text] [regexp {no figure spec\.width_sa_latch} $text]
} -result {2 {not checked} 1}

test pitch-garbled-value "a width that is not a number is not checked" -body {
    lassign [check [case garbled_value]] status text
    list $status [verdict $text] [regexp {"wide", not a width} $text]
} -result {2 {not checked} 1}

cleanupTests
