# ----------------------------------------------------------------------
# run.tcl    Runs the bench tests on each bench mutant
# ----------------------------------------------------------------------
# A mutant is caught when the tests named in its header fail on a copy
# that carries it.
# Exits non-zero when a mutant survives or a copy cannot be made.

source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

set patches [lsort [glob -nocomplain $root/tests/mutants/*.patch]]
if {[llength $patches] == 0} {
    puts "no mutant patches under tests/mutants"
    exit 1
}

set survivors {}
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    set channel [open $patch]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Tests: (.+)$} $text -> tests]} {
        puts "$name: no Tests line in its header"
        exit 1
    }

    set copy [patched_copy $patch $root/build/mutants/$name {netlist gds}]
    set files [lmap test $tests {file join $copy $test}]
    set failed [catch {exec tclsh $copy/tests/run.tcl {*}$files} output]
    set names [lmap {- test} [regexp -all -inline -line {^unlisted failure: (\S+)$} $output] {set test}]
    if {$failed && [llength $names] > 0} {
        puts [format "%-18s caught by %s" $name [join $names ", "]]
    } else {
        puts [format "%-18s survived" $name]
        lappend survivors $name
    }
}
if {[llength $survivors] > 0} {
    puts "survivors: $survivors"
    exit 1
}
