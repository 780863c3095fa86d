# ----------------------------------------------------------------------
# run.tcl    Runs a test file and judges it against the listed misses
# ----------------------------------------------------------------------
# A failing test named in tests/misses stays a listed miss and does not
# fail the run.  Any other failure, or a file that could not run, does.

set root [file normalize [file join [file dirname [info script]] ..]]
set misses {}
set channel [open $root/tests/misses]
foreach line [split [read $channel] \n] {
    set line [string trim $line]
    if {$line ne "" && ![string match #* $line]} {
        lappend misses [lindex $line 0]
    }
}
close $channel

set status 0
foreach file $argv {
    if {[catch {exec tclsh $file 2>@1} output options]} {
        if {[dict get $options -errorcode] ne "NONE" && ![string match CHILDSTATUS* [dict get $options -errorcode]]} {
            puts $output
            puts "$file could not run"
            exit 1
        }
    }
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts "$file printed no totals"
        exit 1
    }
    if {$total == 0 || $skipped > 0} {
        puts "$file ran $total tests and skipped $skipped"
        exit 1
    }
    set found [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output]
    set names [lsort -unique [lmap {line name} $found {set name}]]
    if {[llength $names] != $failed} {
        puts "$file reported $failed failures but named [llength $names]"
        exit 1
    }
    foreach name $names {
        if {$name in $misses} {
            puts "listed miss: $name"
        } else {
            puts "unlisted failure: $name"
            set status 1
        }
    }
}
exit $status
