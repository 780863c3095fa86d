#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# table.tcl    Schematic runs behind the topology choice
# ----------------------------------------------------------------------
# Run from the project root: tclsh design/sa_latch/candidates/table.tcl
# [NAME ...].  Prints one table row per candidate, each figure the worst
# value that the named signoff run printed, or "none" where a read failed
# and the run printed no such figure.

set folder design/sa_latch/candidates
set names [lsort [glob -tails -directory $folder *.spice]]
set names [lmap name $names {file rootname $name}]
if {[llength $argv]} {
    set names $argv
}

proc worst {text figure} {
    set number {-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?}
    if {![regexp "(?:^|\[ ,:\])$figure=($number)(?:\\.\\.($number))?(?:,|\$|\\s)" $text -> low high]} {
        return none
    }
    format %.1f [expr {$high eq "" ? $low : $high}]
}

# Sigma of a mismatch run, or void:N where N runs gave no value
proc offset_sigma {text samples} {
    if {[regexp {row offset_sigma, \w+ on the schematic: ([0-9.]+)} $text -> sigma]} {
        return [format %.1f $sigma]
    }
    if {[regexp "(\\d+) of $samples runs gave no value" $text -> voided]} {
        return void:$voided
    }
    error "no offset sigma in: $text"
}

proc simulate {name bench corner args} {
    set command [list signoff sim signoff/sense_amp.toml $bench --corner $corner --schematic \
                     -D netlist=design/sa_latch/candidates/$name.spice \
                     --out build/topology/$name.$bench.$corner {*}$args]
    if {[catch {exec {*}$command 2>@1} text]} {
        # A missed row makes signoff exit non-zero; the printed figures still stand.
    }
    return $text
}

# Table, when run as a script and not sourced by the tests
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    puts [format "%-6s %9s %9s %9s %9s %9s %9s" candidate delay_tt delay_ss energy_tt kick_tt kick_ss offset]
    foreach name $names {
        foreach corner {tt ss_hot} {
            set text [simulate $name sense $corner]
            dict set figures delay_$corner [worst $text delay_ps]
            dict set figures energy_$corner [worst $text energy_fj]
            set text [simulate $name kickback $corner]
            dict set figures kick_$corner [worst $text kickback_mv]
        }
        dict set figures offset [offset_sigma [simulate $name offset tt --samples 40] 40]
        puts [format "%-6s %9s %9s %9s %9s %9s %9s" $name \
                  [dict get $figures delay_tt] [dict get $figures delay_ss_hot] \
                  [dict get $figures energy_tt] [dict get $figures kick_tt] \
                  [dict get $figures kick_ss_hot] [dict get $figures offset]]
    }
}
