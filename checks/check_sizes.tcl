# ----------------------------------------------------------------------
# check_sizes.tcl    Sizes file against the schematic and the kit
# ----------------------------------------------------------------------
# Usage: tclsh checks/check_sizes.tcl SIZES_FILE SCHEMATIC

source [file join [file dirname [file normalize [info script]]] device_rules.tcl]

set problems {}

proc report {text} {
    lappend ::problems $text
}

proc give_up {text} {
    puts stderr "check_sizes: $text"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path r} channel]} {
        give_up "cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    return $text
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh check_sizes.tcl SIZES_FILE SCHEMATIC"
    exit 2
}
lassign $argv sizes_file schematic

# ----------------------------------------------------------------------
# Sizes file
# ----------------------------------------------------------------------

read_file $sizes_file
set sizes [interp create]
if {[catch {$sizes eval [list source $sizes_file]} message]} {
    give_up "$sizes_file fails to source: $message"
}

# ----------------------------------------------------------------------
# Instances of the schematic
# ----------------------------------------------------------------------

# Records of an xschem file are Tcl words, and property strings can run
# over several lines.
proc instances {path} {
    set found {}
    set record {}
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        if {$record eq ""} {
            set first $number
        }
        append record $line \n
        if {![info complete $record]} continue
        if {[string index $record 0] eq "C"} {
            if {[catch {lassign $record kind symbol x y rotation flip properties}]} {
                give_up "$path:$first: instance record cannot be read"
            }
            set attributes [dict create]
            foreach {- key value} [regexp -all -inline \
                    {(?:^|\s)([A-Za-z_]\w*)=("(?:[^"\\]|\\.)*"|[^\s"]+)} $properties] {
                if {[string index $value 0] eq "\""} {
                    set value [string range $value 1 end-1]
                }
                dict set attributes $key $value
            }
            lappend found [list $first $symbol $attributes]
        }
        set record {}
    }
    if {$record ne ""} {
        give_up "$path:$first: record is not closed"
    }
    return $found
}

# A value is a literal or tcleval(...), which is evaluated with the sizes
# file sourced, as xschem does.  Returns {value source problem}.
proc evaluate {parameter text} {
    global sizes sizes_file schematic

    if {![regexp {^tcleval\((.*)\)$} $text -> body]} {
        return [list $text $schematic {}]
    }
    set names [lsort -unique [lmap {- name} \
        [regexp -all -inline {\$\{?([A-Za-z_]\w*)} $body] {set name}]]
    foreach name $names {
        if {![$sizes eval [list info exists $name]]} {
            return [list {} $sizes_file \
                "$parameter reads \$$name, which is not set (rule: every size is set)"]
        }
    }
    if {[catch {$sizes eval [list subst $body]} value]} {
        return [list {} $sizes_file "$parameter = $text fails: $value"]
    }
    return [list $value "$sizes_file ([join $names {, }])" {}]
}

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

set devices 0
foreach instance [instances $schematic] {
    lassign $instance line symbol attributes
    set type [file tail [file dirname $symbol]]__[file rootname [file tail $symbol]]
    set sized [expr {[dict exists $attributes W] || [dict exists $attributes L]}]
    if {!$sized && ![device_rules::known $type]} continue

    incr devices
    set name [expr {[dict exists $attributes name] ? [dict get $attributes name] : "line $line"}]
    set where "device $name ($type)"

    set fingers 1
    if {[dict exists $attributes nf]} {
        lassign [evaluate nf [dict get $attributes nf]] fingers source problem
        if {$problem ne ""} {
            report "$source: $where: $problem"
            continue
        }
        if {![string is integer -strict $fingers] || $fingers < 1} {
            report "$source: $where: nf = \"$fingers\" is not a whole number\
                of fingers (rule: nf >= 1)"
            continue
        }
    }

    foreach parameter {W L} {
        if {![dict exists $attributes $parameter]} {
            report "$schematic: $where: no $parameter is given (rule: every device sets W and L)"
            continue
        }
        lassign [evaluate $parameter [dict get $attributes $parameter]] value source problem
        if {$problem eq ""} {
            set problem [device_rules::problem $type $parameter $value]
        }
        if {$problem eq "" && $parameter eq "W" && $fingers > 1} {
            set finger [expr {$value / double($fingers)}]
            set problem [device_rules::problem $type W $finger]
            if {$problem ne ""} {
                set problem "finger of W = $value with nf = $fingers: $problem"
            }
        }
        if {$problem ne ""} {
            report "$source: $where: $problem"
        }
    }
}

if {$devices == 0} {
    report "$schematic: no sized device found (rule: the schematic sets W and L)"
}
foreach problem $problems {
    puts stderr "check_sizes: $problem"
}
exit [expr {[llength $problems] > 0}]
