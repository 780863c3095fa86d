# ----------------------------------------------------------------------
# run.tcl    Runs the bench tests on each bench mutant
# ----------------------------------------------------------------------
# A mutant is caught when the tests named in its header fail on a copy
# that carries it.
# Exits non-zero when a mutant survives or a copy cannot be made.

set root [file normalize [file join [file dirname [info script]] ../..]]
set patches [lsort [glob -nocomplain $root/tests/mutants/*.patch]]
if {[llength $patches] == 0} {
    puts "no mutant patches under tests/mutants"
    exit 1
}
foreach file {build/netlist/sa_latch.spice build/gds/sa_latch.gds} {
    if {![file exists $root/$file]} {
        puts "no $file: run make netlist gds first"
        exit 1
    }
}

set survivors {}
foreach patch $patches {
    set name [file rootname [file tail $patch]]
    set copy $root/build/mutants/$name
    file delete -force $copy
    file mkdir $copy/build
    exec rsync -a --exclude /build --exclude /.git $root/ $copy/
    exec rsync -a $root/build/netlist $root/build/gds $copy/build/
    exec patch -d $copy -p1 -s < $patch

    set channel [open $patch]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Tests: (.+)$} $text -> tests]} {
        puts "$name: no Tests line in its header"
        exit 1
    }
    set files [lmap test $tests {file join $copy $test}]
    set failed [catch {exec tclsh $copy/tests/run.tcl {*}$files} output]
    set names [lsort -unique [regexp -all -inline -line {^==== \S+} $output]]
    if {$failed && [llength $names] > 0} {
        puts [format "%-18s caught by %s" $name [join [lmap line $names {lindex $line 1}] ", "]]
    } else {
        puts [format "%-18s survived" $name]
        lappend survivors $name
    }
}
if {[llength $survivors] > 0} {
    puts "survivors: $survivors"
    exit 1
}
