#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# points.tcl    DRC and LVS of the amplifier at size points
# ----------------------------------------------------------------------
# Usage: tclsh tests/points.tcl [NAME ...]
# Point NAME reads tests/cases/sa_latch_sizes_NAME.tcl and is built in
# build/points/NAME.  The exit status is 1 when a point failed or could
# not be judged.

package require json
package require sha256

namespace eval points {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cell      sa_latch
    variable schematic design/sa_latch/sa_latch.sch
    variable layout    design/sa_latch/sa_latch_layout.tcl
    variable config    signoff/sense_amp.toml
    variable defaults  {long short}

    variable tools {env xschem magic signoff}
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Run one step with all output in a log file.  A failed step raises an
# error with the name of the step and the lines of the log that match
# the pattern, or its last lines.
proc points::run {step log pattern args} {
    set status 0
    if {[catch {exec env {*}[environment] {*}$args < /dev/null > $log 2>@1} \
            message options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind eq "CHILDSTATUS"} {
            set status $code
        } else {
            error "$step crashed: [lindex [split $message \n] 0]"
        }
    }
    if {$status == 0} {
        return
    }
    error "$step failed with exit $status: [log_lines $log $pattern]"
}

proc points::log_lines {log pattern} {
    set text ""
    catch {
        set channel [open $log]
        set text [read $channel]
        close $channel
    }
    set lines [lsearch -all -inline -regexp [split [string trim $text] \n] $pattern]
    if {[llength $lines] == 0} {
        set lines [lrange [split [string trim $text] \n] end-2 end]
    }
    join [lmap line $lines {string trim $line}] " / "
}

# Variables that every step is run with.  Magic crashes and xschem
# stops without a writable HOME, so each point has its own.
proc points::environment {} {
    variable home
    list HOME=$home
}

proc points::require_file {path what} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "$what $path was not written"
    }
}

proc points::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc points::pdk_file {relative} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set pdk      [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set path [file join $pdk_root $pdk libs.tech {*}[string map [list @PDK@ $pdk] $relative]]
    if {![file isfile $path]} {
        error "kit file $path is missing; set PDK_ROOT and PDK"
    }
    return $path
}

# ----------------------------------------------------------------------
# Build of one point
# ----------------------------------------------------------------------

proc points::build {name folder sizes} {
    variable root
    variable cell
    variable schematic
    variable layout
    variable home

    file delete -force $folder
    set home [file normalize $folder/home]
    foreach sub {xschem netlist gds magic home/.xschem} {
        file mkdir $folder/$sub
    }
    set xschemrc [pdk_file {xschem xschemrc}]
    set magicrc  [pdk_file {magic @PDK@.magicrc}]

    # Sizes, netlist and layout
    run sizes $folder/sizes.out {^check_sizes:} \
        tclsh checks/check_sizes.tcl $sizes $schematic

    set script "set undo_type memory; set top_subckt 1; source [list $sizes]"
    run xschem $folder/xschem.out {(?i)error} \
        xschem -n -s -q -x --rcfile $xschemrc --tcl $script -o $folder/xschem $schematic
    require_file $folder/xschem/$cell.spice "xschem netlist"

    run netlist $folder/netlist.out {^check_netlist:} \
        tclsh checks/check_netlist.tcl $folder/xschem/$cell.spice
    file copy $folder/xschem/$cell.spice $folder/netlist/$cell.spice

    set gds [file normalize $folder/gds/$cell.gds]
    set here [pwd]
    cd $folder/magic
    try {
        run layout layout.out {^sa_latch_layout:} \
            env CELL=$cell ROOT=$root SIZES=$sizes GDS=$gds \
            magic -dnull -noconsole -rcfile $magicrc $root/$layout
    } finally {
        cd $here
    }
    require_file $folder/gds/$cell.gds "layout"

    # The bit cell, as built for the main library
    set sram_files {build/netlist/sram_6t.spice build/gds/sram_6t.gds}
    if {![file isfile [lindex $sram_files 0]] || ![file isfile [lindex $sram_files 1]]} {
        run make $folder/make.out {^make:} make {*}$sram_files
    }
    foreach path $sram_files {
        require_file $path "bit cell file"
        file copy $path $folder/[file tail [file dirname $path]]/
    }
}

# Width and height of the layout's bounding box in um, read by KLayout
proc points::measure {folder} {
    global env
    variable cell
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set program {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit("%d top cells" % len(tops))
box = tops[0].dbbox()
print("%.3f %.3f" % (box.width(), box.height()))
}
    run measure $folder/measure.out {.} $python -c $program $folder/gds/$cell.gds
    set text [string trim [read_text $folder/measure.out]]
    if {![regexp {^([0-9]+\.[0-9]{3}) ([0-9]+\.[0-9]{3})$} $text -> width height]
            || $width <= 0 || $height <= 0} {
        error "measure printed no size: $text"
    }
    list $width $height
}

# ----------------------------------------------------------------------
# Sign-off and its report
# ----------------------------------------------------------------------

# Run DRC and LVS of a built point.  Returns the report's path.
proc points::signoff {name folder} {
    variable config
    set report build/signoff/sense_amp-$name/report.json
    file delete -force $report
    set log $folder/signoff.out
    try {
        run signoff $log {^SIGNOFF } \
            signoff run $config --only drc,lvs -D point=-$name -D build=$folder \
                -D netlist=$folder/netlist/{cell}.spice
    } on error message {
        outcome $message [read_text $log]
    }
    return $report
}

# Exit 1 with a FAIL verdict is a check that failed, to be read from the
# report.  Any other failed run leaves nothing to judge.
proc points::outcome {message text} {
    set last [lindex [split [string trim $text] \n] end]
    if {![string match "*failed with exit 1:*" $message] || ![string match "SIGNOFF FAIL*" $last]} {
        error $message
    }
}

proc points::read_report {report} {
    if {![file isfile $report]} {
        error "no report $report"
    }
    if {[catch {json::json2dict [read_text $report]} data]} {
        error "report $report cannot be read: $data"
    }
    return $data
}

# The report must name the point and hold the exact files built for it,
# because a stale report of an earlier run would otherwise be judged.
proc points::judge {report name folder} {
    variable cell
    set data [read_report $report]
    if {[catch {dict get $data name} found] || $found ne "sense_amp-$name"} {
        error "report $report is not of variant sense_amp-$name"
    }
    foreach path [list $folder/gds/$cell.gds $folder/netlist/$cell.spice] {
        if {[catch {dict get $data inputs $path} hash]} {
            error "report $report does not list input $path"
        }
        if {![file isfile $path] || $hash ne [sha2::sha256 -hex -filename $path]} {
            error "report $report judged another $path than the one built"
        }
    }
    verdicts $data
}

# Verdicts of the drc and lvs items of the cell as {drc PASS lvs FAIL}
proc points::verdicts {data} {
    variable cell
    set result {}
    foreach check {drc lvs} {
        if {[catch {dict get $data checks $check items} items]} {
            error "report has no $check items"
        }

        # A failing DRC names its items CELL/RULE and leaves out CELL
        set seen 0
        set failed 0
        foreach item $items {
            if {[catch {dict get $item name} item_name] || [catch {dict get $item status} status]} {
                error "report has a $check item without name or status"
            }
            if {$item_name ne $cell && ![string match $cell/* $item_name]} {
                continue
            }
            switch -- $status {
                pass    {incr seen}
                fail    {incr seen; set failed 1}
                default {error "report: $check item $item_name has status $status"}
            }
        }
        if {$seen == 0} {
            error "report has no $check item of $cell"
        }
        lappend result $check [expr {$failed ? "FAIL" : "PASS"}]
    }
    return $result
}

# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------

# Result line of one point, and whether it passed
proc points::check {name} {
    variable cell
    set folder build/points/$name
    set sizes tests/cases/${cell}_sizes_$name.tcl
    try {
        if {![file isfile $sizes]} {
            error "sizes file $sizes is missing"
        }
        build $name $folder [file normalize $sizes]
        lassign [measure $folder] width height
        set verdicts [judge [signoff $name $folder] $name $folder]
    } on error message {
        return [list "point $name: not judged, $message" 0]
    }
    set line "point $name: $width x $height um, drc [dict get $verdicts drc], lvs [dict get $verdicts lvs]"
    list $line [expr {[dict get $verdicts drc] eq "PASS" && [dict get $verdicts lvs] eq "PASS"}]
}

proc points::main {names} {
    variable root
    variable defaults
    variable tools
    cd $root

    if {[llength $names] == 0} {
        set names $defaults
    }
    foreach name $names {
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            puts stderr "usage: tclsh tests/points.tcl \[NAME ...\] (NAME of letters, digits and _)"
            exit 2
        }
    }
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            foreach name $names {
                puts "point $name: not judged, $tool is not installed"
            }
            exit 1
        }
    }

    # Points run one after the other, since each signoff run starts
    # Magic, netgen and KLayout of its own.
    set status 0
    foreach name $names {
        lassign [check $name] line passed
        puts $line
        if {!$passed} {
            set status 1
        }
    }
    exit $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    points::main $argv
}
