# ----------------------------------------------------------------------
# kit.test    Tests of the kit constants and mismatch queries
# ----------------------------------------------------------------------

package require tcltest

namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root sizing lib kit.tcl]

set small [file join $root sizing tests cases kit_small]
set copies [file join $root build tests kit]

# A copy of kit_small with one file replaced by a case, or removed
proc variant {name file {case ""}} {
    set folder [file join $::copies $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $::small *.tcl] {
        file copy $path $folder
    }
    file delete [file join $folder $file]
    if {$case ne ""} {
        file copy [file join $::root sizing tests cases $case] [file join $folder $file]
    }
    return $folder
}

proc near {value target {tolerance 1e-12}} {
    expr {abs($value - $target) <= $tolerance}
}

# ----------------------------------------------------------------------
# Generated kit
# ----------------------------------------------------------------------

test kit-load-char "the generated files load with every corner, type and length" -body {
    kit::load [file join $root char]
    set shape {}
    foreach corner {tt ss_hot ff_cold} {
        foreach type {nfet_01v8 pfet_01v8} {
            lappend shape [lmap row [lrange [dict get $kit::devices $corner $type] 1 end] {lindex $row 0}]
        }
    }
    lsort -unique $shape
} -result {{0.15 0.25 0.35 0.5 0.75 1.0}}

test kit-device-char-row "a grid length returns its row of the generated file" -body {
    kit::load [file join $root char]
    set row [lindex [dict get $kit::devices ss_hot pfet_01v8] 3]
    set constants [kit::device ss_hot pfet_01v8 0.35]
    lsort -unique [lmap value [dict values $constants] expected $row {expr {$value == $expected}}]
} -result 1

# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

# A quarter of the way from 0.15 to 0.25 um, where vth rises and kprime
# falls
test kit-device-rising "interpolation weights the nearer row, vth rising" -body {
    kit::load $small
    set constants [kit::device tt nfet_01v8 0.175]
    list [near [dict get $constants vth] 0.425] [near [dict get $constants kprime] 1.9e-4 1e-18]
} -result {1 1}

# Three quarters of the way from 0.25 to 0.5 um, where vth falls
test kit-device-falling "interpolation weights the nearer row, vth falling" -body {
    kit::load $small
    set constants [kit::device ss_hot nfet_01v8 0.4375]
    list [near [dict get $constants vth] 0.4625] [near [dict get $constants cox] 7.55e-15 1e-27]
} -result {1 1}

test kit-device-ends "both ends of the grid return their rows exactly" -body {
    kit::load $small
    list [expr {[dict get [kit::device ff_cold pfet_01v8 0.15] vth] == 0.60}] \
        [expr {[dict get [kit::device ff_cold pfet_01v8 0.5] vth] == 0.90}] \
        [expr {[dict get [kit::device ff_cold pfet_01v8 0.25] kprime] == 4.0e-5}]
} -result {1 1 1}

test kit-device-columns "a device query returns every column" -body {
    kit::load $small
    dict keys [kit::device tt pfet_01v8 0.3]
} -result {L vth kprime cox cov cj cjsw}

# ----------------------------------------------------------------------
# Refusals of queries
# ----------------------------------------------------------------------

test kit-device-short "a length below the grid is refused" -body {
    kit::load $small
    kit::device tt nfet_01v8 0.14
} -returnCodes error -result {kit: L 0.14 um of nfet_01v8 lies outside the characterised 0.15 to 0.5 um}

test kit-device-long "a length above the grid is refused" -body {
    kit::load $small
    kit::device tt nfet_01v8 0.51
} -returnCodes error -result {kit: L 0.51 um of nfet_01v8 lies outside the characterised 0.15 to 0.5 um}

test kit-device-corner "an uncharacterised corner is refused" -body {
    kit::load $small
    kit::device fs nfet_01v8 0.25
} -returnCodes error -result {kit: unknown corner fs (known: tt ss_hot ff_cold)}

test kit-device-type "an uncharacterised device type is refused" -body {
    kit::load $small
    kit::device tt pfet_01v8_hvt 0.25
} -returnCodes error -result {kit: unknown device type pfet_01v8_hvt (known: nfet_01v8 pfet_01v8)}

test kit-device-text "a length that is not a number is refused" -body {
    kit::load $small
    kit::device tt nfet_01v8 0.15u
} -returnCodes error -result {kit: L 0.15u is not a positive number}

# ----------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------

# 4 + 1/1 + 0.5/0.5 + 0.25/0.5 = 6.5 mV um
test kit-avt-fit "A_VT follows the fit terms" -body {
    kit::load $small
    list [near [kit::avt nfet_01v8 1.0 0.5] 6.5] \
        [near [kit::sigma_vt nfet_01v8 1.0 0.5] [expr {6.5 / sqrt(0.5)}]] \
        [near [kit::avt pfet_01v8 0.5 0.2] 8.0]
} -result {1 1 1}

test kit-avt-narrow "a width below the Pelgrom grid is refused" -body {
    kit::load $small
    kit::avt nfet_01v8 0.45 0.5
} -returnCodes error -result {kit: W 0.45 um of nfet_01v8 lies outside the Pelgrom grid, 0.5 to 2.0 um}

test kit-avt-long "a length above the Pelgrom grid is refused" -body {
    kit::load $small
    kit::sigma_vt pfet_01v8 1.0 0.55
} -returnCodes error -result {kit: L 0.55 um of pfet_01v8 lies outside the Pelgrom grid, 0.2 to 0.5 um}

test kit-avt-char-edge "the generated grid refuses 0.41 um and takes 0.42 um" -body {
    kit::load [file join $root char]
    list [catch {kit::avt nfet_01v8 0.41 0.15}] [catch {kit::avt nfet_01v8 0.42 0.15}] \
        [catch {kit::avt pfet_01v8 1.0 0.55}] [catch {kit::avt pfet_01v8 1.1 0.3}]
} -result {1 0 1 1}

# ----------------------------------------------------------------------
# Refusals of files
# ----------------------------------------------------------------------

test kit-missing "a missing generated file is refused by name" -body {
    set folder [variant missing pelgrom.tcl]
    kit::load $folder
} -returnCodes error -result "kit: generated file [file join $copies missing pelgrom.tcl] is missing (run tclsh sizing/elmsense char)"

test kit-nonnumeric "a value that is not a number is refused with file and line" -body {
    set folder [variant nonnumeric sky130_ss_hot.tcl kit_nonnumeric.tcl]
    kit::load $folder
} -returnCodes error -result "kit: [file join $copies nonnumeric sky130_ss_hot.tcl]:8: cox is not a number: 7.4fF"

test kit-short-row "a row short of a column is refused with file and line" -body {
    set folder [variant short_row sky130_ss_hot.tcl kit_short_row.tcl]
    kit::load $folder
} -returnCodes error -result "kit: [file join $copies short_row sky130_ss_hot.tcl]:15: row has 6 columns where {L vth kprime cox cov cj cjsw} has 7"

test kit-unclosed "a file cut off inside a table is refused with file and line" -body {
    set folder [variant unclosed sky130_ss_hot.tcl kit_unclosed.tcl]
    kit::load $folder
} -returnCodes error -result "kit: [file join $copies unclosed sky130_ss_hot.tcl]:12: command is not closed"

test kit-refused-keeps "a refused folder leaves the loaded kit in place" -body {
    kit::load $small
    catch {kit::load [variant nonnumeric sky130_ss_hot.tcl kit_nonnumeric.tcl]}
    dict get [kit::device tt nfet_01v8 0.25] vth
} -result 0.5

test kit-not-loaded "a query before any load is refused" -body {
    set kit::devices {}
    kit::device tt nfet_01v8 0.25
} -returnCodes error -result {kit: no kit loaded (call kit::load with the char folder)}

cleanupTests
