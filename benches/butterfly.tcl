# ----------------------------------------------------------------------
# butterfly.tcl    Static noise margins from the cell's butterflies
# ----------------------------------------------------------------------
# Usage: tclsh benches/butterfly.tcl [FOLDER]
#
# Reads butterfly_MODE_a.txt (qb against a forced q) and
# butterfly_MODE_b.txt (q against a forced qb) for MODE hold and read,
# as the cell_margins bench writes them with wrdata, and prints the
# static noise margin of each as the side of the largest square that
# fits in the smaller lobe.  The curves are turned by 45 degrees, so the
# square's diagonal is the distance between them along the new v axis
# (the method of Seevinck, List and Lohstroh).  Exits 1 when a file is
# missing or garbled.

set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] :
                  ([info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ".")}]

proc give_up {text} {
    puts stderr "butterfly: $text"
    exit 1
}

# Points {x y} of one curve: wrdata writes the sweep and a value for
# each vector, here v(xcell.q) in column 2 and v(xcell.qb) in column 4
proc curve {path} {
    if {[catch {open $path r} channel]} {
        give_up "cannot read $path"
    }
    set points {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            close $channel
            give_up "$path:$number: [llength $fields] columns, not 4"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                give_up "$path:$number: \"$field\" is not a number"
            }
        }
        lappend points [list [lindex $fields 1] [lindex $fields 3]]
    }
    close $channel
    if {[llength $points] < 10} {
        give_up "$path: [llength $points] points"
    }
    return $points
}

# Curve turned by 45 degrees, as {u v} sorted by u
proc turned {points} {
    set root [expr {sqrt(2.0)}]
    set result {}
    foreach point $points {
        lassign $point x y
        lappend result [list [expr {($x - $y) / $root}] [expr {($x + $y) / $root}]]
    }
    lsort -real -index 0 $result
}

# v of a turned curve at u, by linear interpolation
proc at {curve u} {
    set previous {}
    foreach point $curve {
        lassign $point pu pv
        if {$pu >= $u} {
            if {$previous eq ""} {
                return $pv
            }
            lassign $previous qu qv
            if {$pu == $qu} {
                return $pv
            }
            return [expr {$qv + ($pv - $qv) * ($u - $qu) / ($pu - $qu)}]
        }
        set previous $point
    }
    return [lindex $curve end 1]
}

# Largest square of each lobe, in V: the lobes lie where the curves'
# distance along v has one sign and the other
proc margins {first second} {
    set one [turned $first]
    set two [turned $second]
    set low  [expr {max([lindex $one 0 0], [lindex $two 0 0])}]
    set high [expr {min([lindex $one end 0], [lindex $two end 0])}]
    if {$high <= $low} {
        give_up "the two curves do not overlap"
    }
    set positive 0.0
    set negative 0.0
    set steps 2000
    for {set i 0} {$i <= $steps} {incr i} {
        set u [expr {$low + ($high - $low) * $i / double($steps)}]
        set distance [expr {[at $one $u] - [at $two $u]}]
        set positive [expr {max($positive, $distance)}]
        set negative [expr {max($negative, -$distance)}]
    }
    set root [expr {sqrt(2.0)}]
    list [expr {$positive / $root}] [expr {$negative / $root}]
}

foreach mode {hold read} {
    set first [curve [file join $folder butterfly_${mode}_a.txt]]
    set second [curve [file join $folder butterfly_${mode}_b.txt]]
    lassign [margins $first $second] lobe_one lobe_two
    puts [format "%s_snm_mv = %.2f" $mode [expr {1000 * min($lobe_one, $lobe_two)}]]
    puts [format "%s_lobes_mv = %.2f" $mode [expr {1000 * $lobe_one}]]
    puts [format "%s_lobes_mv = %.2f" $mode [expr {1000 * $lobe_two}]]
}
