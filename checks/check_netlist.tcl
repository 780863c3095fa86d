# ----------------------------------------------------------------------
# check_netlist.tcl    Device lines of a netlist against the kit
# ----------------------------------------------------------------------
# Usage: tclsh checks/check_netlist.tcl NETLIST
# xschem writes an unset value as =? and copies a garbled one as it
# stands, and ngspice reads neither as an error, so every device line
# is checked here.

source [file join [file dirname [file normalize [info script]]] device_rules.tcl]
source [file join [file dirname [file normalize [info script]]] spice_lines.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh check_netlist.tcl NETLIST"
    exit 2
}
set netlist [lindex $argv 0]
if {[catch {open $netlist r} channel]} {
    puts stderr "check_netlist: cannot read $netlist: $channel"
    exit 1
}
set text [read $channel]
close $channel

# ----------------------------------------------------------------------
# Logical lines
# ----------------------------------------------------------------------

set lines [spice_lines $text]

# ----------------------------------------------------------------------
# Device lines
# ----------------------------------------------------------------------

set problems {}
set devices 0
foreach entry $lines {
    lassign $entry number line
    if {![regexp {^\s*[A-Za-z]} $line]} continue

    incr devices
    set name [lindex [split [string trim $line]] 0]
    set where "$netlist:$number: $name"

    foreach {- parameter} [regexp -all -inline {(\S+?)\s*=\s*\?(?:\s|$)} $line] {
        lappend problems "$where: $parameter=? has no value\
            (rule: every parameter of a device line has a value)"
    }

    # The model is the last word before the first parameter
    set words {}
    foreach word [regexp -all -inline {\S+} $line] {
        if {[string first = $word] >= 0} break
        lappend words $word
    }
    set type [lindex $words end]

    set sizes [regexp -all -inline {(?:^|\s)([WwLl])\s*=\s*(\S*)} $line]
    if {[llength $sizes] > 0 && ![device_rules::known $type]} {
        lappend problems "$where: [device_rules::problem $type W 0]"
        continue
    }
    foreach {- parameter value} $sizes {
        if {$value eq "?"} continue
        set problem [device_rules::problem $type [string toupper $parameter] $value]
        if {$problem ne ""} {
            lappend problems "$where: $problem"
        }
    }
}

if {$devices == 0} {
    lappend problems "$netlist: no device line found (rule: a netlist holds its devices)"
}
foreach problem $problems {
    puts stderr "check_netlist: $problem"
}
exit [expr {[llength $problems] > 0}]
