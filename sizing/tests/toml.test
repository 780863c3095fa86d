# ----------------------------------------------------------------------
# toml.test    Tests of the TOML reader
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source $root/sizing/lib/toml.tcl

proc case {name} {
    return sizing/tests/cases/toml_$name.toml
}

# ----------------------------------------------------------------------
# Accepted forms
# ----------------------------------------------------------------------

set all [toml::read [case all]]

test toml-keys "every key of the root, tables and arrays of tables in file order" -body {
    dict keys $all
} -result {include kit quoted literal count negative signed grouped voltage small tiny on off empty {spaced key} corners numbers nested at none library corner vars}

test toml-include "include stays a plain key" -body {
    dict get $all include
} -result signoff/sense_amp.limits.toml

test toml-strings "basic strings with escapes, a trailing comment and a literal string" -body {
    list [dict get $all kit] [dict get $all quoted] [dict get $all literal] [dict get $all {spaced key}]
} -result [list sky130 "tab\tquote\" slash\\ \u00b5m" {C:\path} spaced]

test toml-numbers "integers and floats, signed, grouped and with exponents" -body {
    lmap key {count negative signed grouped voltage small tiny} {dict get $all $key}
} -result {40 -40 7 1000 1.8 5e-15 2.5E-3}

test toml-booleans "true and false" -body {
    list [dict get $all on] [dict get $all off]
} -result {true false}

test toml-arrays "an array over lines with comments and a trailing comma, and nested arrays" -body {
    list [dict get $all corners] [dict get $all numbers] [dict get $all nested] [dict get $all empty]
} -result {{tt ss_hot ff_cold} {1 2.5 -3} {{1 2} a} {}}

test toml-inline-table "inline tables, nested and empty" -body {
    list [dict get $all at] [dict get $all none]
} -result {{vdd {1.2 1.35} temp -40 label {low, cold} inner {x 1}} {}}

test toml-table "a table is a dict" -body {
    dict get $all library
} -result {parasitics rc cells {sa_latch sram_6t}}

test toml-array-of-tables "an array of tables is a list of dicts" -body {
    dict get $all corner
} -result {{name tt vdd 1.8} {name ss_hot vdd 1.5}}

test toml-empty-string "an empty string in a table after an array of tables" -body {
    dict get $all vars
} -result {point {}}

# ----------------------------------------------------------------------
# Project files
# ----------------------------------------------------------------------

test toml-limits-file "the locked limits file: corners, rows and the low-supply row" -body {
    set table [toml::read signoff/sense_amp.limits.toml]
    set corners [lmap corner [dict get $table corner] {
        list [dict get $corner name] [dict get $corner vdd] [dict get $corner temp]
    }]
    set rows [lmap row [dict get $table spec] {dict get $row name}]
    set low [lindex [dict get $table spec] [lsearch -exact $rows misread_low_vdd]]
    list [dict get $table kit] [dict get $table library] $corners $rows \
        [dict get $low corners] [dict get $low at] [dict get $low stretch]
} -result {sky130 {parasitics rc} {{tt 1.8 27} {ss_hot 1.5 125} {ff_cold 1.5 -40}} {offset_sigma misread_ss misread_ff delay_tt delay_ss energy_tt kickback pattern area leakage misread_low_vdd offset_low_vdd} {ss_hot ff_cold} {vdd {1.2 1.35}} true}

# The counts of the tables are taken from the text, so that a bench or a
# row added to the configuration needs no change here
proc headers {path name} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -all -line "^\\\[\\\[$name\\\]\\\]\\s*$" $text
}

test toml-configuration-file "the sign-off configuration keeps include and reads every table" -body {
    set path signoff/sense_amp.toml
    set table [toml::read $path]
    list [dict get $table include] [dict get $table name] \
        [dict get $table vars netlist] [lrange [dict get $table library cells] 0 1] \
        [expr {[llength [dict get $table bench]] == [headers $path bench]}] \
        [expr {[llength [dict get $table spec]] == [headers $path spec]}] \
        [expr {[llength [dict get $table fault]] == [headers $path fault]}] \
        [dict get [lindex [dict get $table goal] 0] max]
} -result {signoff/sense_amp.limits.toml {sense_amp$point} build/netlist/{cell}.spice {sa_latch sram_6t} 1 1 1 0.0025}

# ----------------------------------------------------------------------
# Refused files
# ----------------------------------------------------------------------

test toml-missing-file "a missing file is an error naming the file" -body {
    toml::read [case absent]
} -returnCodes error -match glob -result {sizing/tests/cases/toml_absent.toml: cannot read (*no such file*)}

test toml-garbled "a key without an equals sign is an error naming its line" -body {
    toml::read [case garbled]
} -returnCodes error -result {sizing/tests/cases/toml_garbled.toml:7: cannot parse: vdd 1.8}

test toml-bad-number "a number with two decimal points is an error naming its line" -body {
    toml::read [case bad_number]
} -returnCodes error -result {sizing/tests/cases/toml_bad_number.toml:6: cannot parse: vdd = 1.8.2}

test toml-trailing "text after a value is an error naming its line" -body {
    toml::read [case trailing]
} -returnCodes error -result {sizing/tests/cases/toml_trailing.toml:5: cannot parse: kit = "sky130" extra}

test toml-unterminated-string "an unterminated string is an error naming its line" -body {
    toml::read [case unterminated_string]
} -returnCodes error -result {sizing/tests/cases/toml_unterminated_string.toml:6: unterminated string}

test toml-unterminated-array "an unterminated array is an error naming the line it opens on" -body {
    toml::read [case unterminated_array]
} -returnCodes error -result {sizing/tests/cases/toml_unterminated_array.toml:6: unterminated array, stopped at line 8: max = 0}

test toml-unterminated-table "an inline table left open is an error naming its line" -body {
    toml::read [case unterminated_table]
} -returnCodes error -result {sizing/tests/cases/toml_unterminated_table.toml:6: unterminated inline table}

test toml-duplicate-key "a key given twice is an error naming the second line" -body {
    toml::read [case duplicate_key]
} -returnCodes error -result {sizing/tests/cases/toml_duplicate_key.toml:8: duplicate key "max"}

test toml-duplicate-table "a table opened twice is an error naming the second line" -body {
    toml::read [case duplicate_table]
} -returnCodes error -result {sizing/tests/cases/toml_duplicate_table.toml:8: duplicate key "library"}

cleanupTests
