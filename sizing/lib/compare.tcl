# ----------------------------------------------------------------------
# compare.tcl    Hand figures against the RC-extracted sign-off
# ----------------------------------------------------------------------

namespace eval compare {
    variable report_default  build/signoff/sense_amp/report.json
    variable hand_default    build/sizing/hand.tcl

    # Compared rows and their units
    variable rows {
        delay_tt      ps
        delay_ss      ps
        offset_sigma  mV
    }

    # Ratio of extracted to hand figure, either way
    variable limit     1.5

    # Allow 1e-9 for rounding in the ratio, so a ratio exactly at the
    # limit is ok on every platform.
    variable rounding  1e-9
}

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

# A figure of a file, checked to be a positive number
proc compare::positive {path row value} {
    if {![string is double -strict $value]} {
        error "$path: $row is \"$value\", not a number"
    }
    if {$value <= 0} {
        error "$path: $row is $value, not a positive figure"
    }
    expr {double($value)}
}

# Dict row -> hand figure.  The file is read line by line, never run,
# so a stray command in it cannot reach the tool.
proc compare::hand {path} {
    variable rows
    set text [inputs::slurp $path]

    set given [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        if {![string is list $line] || [llength $line] != 3 || [lindex $line 0] ne "set"
            || ![regexp {^hand\(([A-Za-z0-9_]+)\)$} [lindex $line 1] -> row]} {
            error "$path:$number: cannot parse \"$line\""
        }
        if {[dict exists $given $row]} {
            error "$path:$number: hand($row) is set twice"
        }
        dict set given $row [lindex $line 2]
    }

    set figures [dict create]
    foreach {row unit} $rows {
        if {![dict exists $given $row]} {
            error "$path: no hand($row)"
        }
        dict set figures $row [positive $path hand($row) [dict get $given $row]]
    }
    return $figures
}

# Dict row -> extracted figure from the report's spec.ROW figures
proc compare::extracted {path} {
    variable rows
    set text [inputs::slurp $path]

    # Loaded here so that a missing tcllib stops only this command
    if {[catch {package require json} message]} {
        error "cannot read $path without the tcllib package json ($message)"
    }
    if {[catch {json::json2dict $text} report]} {
        error "$path: not a JSON report ($report)"
    }
    if {[catch {dict exists $report figures} present] || !$present} {
        error "$path: no figures in the report"
    }
    set given [dict get $report figures]
    if {[catch {dict size $given}]} {
        error "$path: the figures of the report are not a table"
    }

    set figures [dict create]
    foreach {row unit} $rows {
        if {![dict exists $given spec.$row]} {
            error "$path: no figure spec.$row"
        }
        dict set figures $row [positive $path spec.$row [dict get $given spec.$row]]
    }
    return $figures
}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

proc compare::verdict {ratio} {
    variable limit
    variable rounding
    if {$ratio <= $limit * (1 + $rounding) && $ratio >= (1 / $limit) * (1 - $rounding)} {
        return ok
    }
    return miss
}

# Entries {row unit hand extracted ratio verdict}, one a compared row
proc compare::table {report hand} {
    variable rows
    set hands   [hand $hand]
    set figures [extracted $report]

    set table {}
    foreach {row unit} $rows {
        set first  [dict get $hands $row]
        set second [dict get $figures $row]
        set ratio  [expr {$second / $first}]
        lappend table [list $row $unit $first $second $ratio [verdict $ratio]]
    }
    return $table
}

# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

# Exit code 0 after printing the table, misses included, and 2 when an
# input cannot be read
proc compare::main {arguments} {
    variable report_default
    variable hand_default
    variable limit

    if {[llength $arguments] > 2} {
        puts stderr "usage: elmsense compare ?REPORT? ?HAND?"
        return 2
    }
    set report [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : $report_default}]
    set hand   [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : $hand_default}]

    if {[catch {table $report $hand} table]} {
        puts stderr "compare: $table"
        puts stderr "compare: not compared"
        return 2
    }

    set layout "%-14s %-5s %10s %10s %8s   %s"
    puts "compare: $report against $hand"
    puts ""
    puts [format $layout row unit hand extracted ratio verdict]
    set misses {}
    foreach entry $table {
        lassign $entry row unit first second ratio verdict
        puts [format $layout $row $unit [format %.2f $first] [format %.2f $second] \
                  [format %.3f $ratio] $verdict]
        if {$verdict eq "miss"} {
            lappend misses $row
        }
    }
    puts ""

    set summary [format "compare: %d of %d rows within a ratio of %.3f to %g" \
                     [expr {[llength $table] - [llength $misses]}] [llength $table] \
                     [expr {1.0 / $limit}] $limit]
    if {[llength $misses] > 0} {
        append summary ", miss on [join $misses {, }]"
    }
    puts $summary
    return 0
}
