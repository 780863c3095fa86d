# ----------------------------------------------------------------------
# kit.tcl    Device constants and mismatch of the characterised kit
# ----------------------------------------------------------------------

namespace eval kit {
    variable devices     {}
    variable pelgrom     {}
    variable pelgrom_fit {}

    variable corners   {tt ss_hot ff_cold}
    variable types     {nfet_01v8 pfet_01v8}
    variable files     {sky130_tt.tcl sky130_ss_hot.tcl sky130_ff_cold.tcl pelgrom.tcl}
    variable columns   {L vth kprime cox cov cj cjsw}
    variable bench     {W L sigma_mv avt_mvum pairs}
    variable terms     {a0 a1 a2 a3 a4}

    # Slack on the grid edges for sizes typed in decimal
    variable slack 1e-9
}

# ----------------------------------------------------------------------
# Fit of A_VT
# ----------------------------------------------------------------------

# Terms of avt_mvum = a0 + a1/W + a2/L + a3/(W L) + a4/(W L)^2, W and L
# in um.  The last term follows the 1/(W L) factor of the nfet_01v8
# mismatch, which nearly doubles A_VT at 0.42/0.15.
proc kit::basis {width length} {
    set area [expr {double($width) * $length}]
    list 1.0 [expr {1.0 / $width}] [expr {1.0 / $length}] [expr {1.0 / $area}] \
        [expr {1.0 / ($area * $area)}]
}

proc kit::fit_value {coefficients width length} {
    variable terms
    set value 0.0
    foreach term $terms factor [basis $width $length] {
        set value [expr {$value + [dict get $coefficients $term] * $factor}]
    }
    return $value
}

# ----------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------

# Reads the four generated files of DIR as data.  Each command must be a
# dict set of ::kit::devices, ::kit::pelgrom or ::kit::pelgrom_fit, and
# each table row stands on its own line, so a refusal can name it.
proc kit::load {dir} {
    variable files
    variable corners
    variable types

    set found [dict create devices {} pelgrom {} pelgrom_fit {}]
    foreach name $files {
        set path [file join $dir $name]
        if {![file isfile $path]} {
            error "kit: generated file $path is missing (run tclsh sizing/elmsense char)"
        }
        set found [read_file $path $found]
    }

    # Completeness
    foreach corner $corners {
        set path [file join $dir sky130_$corner.tcl]
        foreach type $types {
            if {![dict exists $found devices $corner $type]} {
                error "kit: $path holds no table of $type at $corner"
            }
        }
    }
    set path [file join $dir pelgrom.tcl]
    foreach type $types {
        foreach key {pelgrom pelgrom_fit} {
            if {![dict exists $found $key $type]} {
                error "kit: $path holds no $key of $type"
            }
        }
    }

    variable devices     [dict get $found devices]
    variable pelgrom     [dict get $found pelgrom]
    variable pelgrom_fit [dict get $found pelgrom_fit]
    return
}

proc kit::read_file {path found} {
    if {[catch {open $path} channel]} {
        error "kit: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel

    set number 0
    set command ""
    set start 0
    set lines {}
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set trimmed [string trim $line]
            if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
                continue
            }
            set start $number
            set lines {}
        }
        append command $line \n
        lappend lines $number $line
        if {[info complete $command]} {
            set found [take_command $path $start $lines $command $found]
            set command ""
        }
    }
    if {$command ne ""} {
        error "kit: $path:$start: command is not closed"
    }
    return $found
}

proc kit::take_command {path start lines command found} {
    variable corners
    variable types
    variable columns
    variable bench
    variable terms

    if {[catch {llength $command}] || [lrange $command 0 1] ne {dict set}} {
        error "kit: $path:$start: expected a dict set of ::kit::devices, ::kit::pelgrom or ::kit::pelgrom_fit"
    }
    set variable [lindex $command 2]
    switch -- $variable {
        ::kit::devices {
            if {[llength $command] != 6} {
                error "kit: $path:$start: expected dict set ::kit::devices CORNER TYPE TABLE"
            }
            lassign [lrange $command 3 end] corner type table
            if {$corner ni $corners} {
                error "kit: $path:$start: unknown corner $corner"
            }
            if {[file tail $path] ne "sky130_$corner.tcl"} {
                error "kit: $path:$start: constants of $corner belong in sky130_$corner.tcl"
            }
            set header $columns
            set key [list devices $corner $type]
        }
        ::kit::pelgrom - ::kit::pelgrom_fit {
            if {[llength $command] != 5} {
                error "kit: $path:$start: expected dict set $variable TYPE VALUE"
            }
            lassign [lrange $command 3 end] type table
            if {[file tail $path] ne "pelgrom.tcl"} {
                error "kit: $path:$start: $variable belongs in pelgrom.tcl"
            }
            set header $bench
            set key [list [namespace tail $variable] $type]
        }
        default {
            error "kit: $path:$start: unknown variable $variable"
        }
    }
    if {$type ni $types} {
        error "kit: $path:$start: unknown device type $type"
    }
    if {[dict exists $found {*}$key]} {
        error "kit: $path:$start: second table of $key"
    }

    # Fit coefficients
    if {$variable eq "::kit::pelgrom_fit"} {
        if {[catch {dict size $table}] || [lsort [dict keys $table]] ne $terms} {
            error "kit: $path:$start: fit must hold exactly $terms"
        }
        dict for {term value} $table {
            if {![string is double -strict $value]} {
                error "kit: $path:$start: fit term $term is not a number: $value"
            }
        }
        dict set found {*}$key $table
        return $found
    }

    # Rows, one a line between the opening and closing lines
    set rows {}
    set row_lines {}
    foreach {number line} [lrange $lines 2 end-2] {
        set trimmed [string trim $line]
        if {$trimmed eq ""} {
            continue
        }
        if {[catch {llength $trimmed} count] || $count != 1} {
            error "kit: $path:$number: not one row in braces: $trimmed"
        }
        lappend rows [lrange [lindex $trimmed 0] 0 end]
        lappend row_lines $number
    }
    if {[llength $rows] != [llength $table] || [llength $rows] < 2} {
        error "kit: $path:$start: table must hold a header and one row a line"
    }
    if {[lindex $rows 0] ne $header} {
        error "kit: $path:[lindex $row_lines 0]: header is not {$header}"
    }
    set previous ""
    foreach row [lrange $rows 1 end] number [lrange $row_lines 1 end] {
        if {[llength $row] != [llength $header]} {
            error "kit: $path:$number: row has [llength $row] columns where {$header} has [llength $header]"
        }
        foreach name $header value $row {
            if {![string is double -strict $value]} {
                error "kit: $path:$number: $name is not a number: $value"
            }
        }
        if {$variable eq "::kit::devices"} {
            set length [lindex $row 0]
            if {$previous ne "" && $length <= $previous} {
                error "kit: $path:$number: L $length does not rise"
            }
            set previous $length
        }
    }
    dict set found {*}$key $rows
    return $found
}

# ----------------------------------------------------------------------
# Queries
# ----------------------------------------------------------------------

proc kit::loaded {} {
    variable devices
    if {[dict size $devices] == 0} {
        error "kit: no kit loaded (call kit::load with the char folder)"
    }
}

proc kit::check_type {type} {
    variable types
    if {$type ni $types} {
        error "kit: unknown device type $type (known: $types)"
    }
}

proc kit::check_size {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "kit: $name $value is not a positive number"
    }
}

# Constants of one device type at one corner, linearly interpolated in L
proc kit::device {corner type length} {
    variable devices
    variable slack
    loaded
    if {![dict exists $devices $corner]} {
        error "kit: unknown corner $corner (known: [dict keys $devices])"
    }
    check_type $type
    check_size L $length

    set rows [lrange [dict get $devices $corner $type] 1 end]
    set first [lindex $rows 0 0]
    set last  [lindex $rows end 0]
    if {$length < $first - $slack || $length > $last + $slack} {
        error "kit: L $length um of $type lies outside the characterised $first to $last um"
    }

    set below [lindex $rows 0]
    set above [lindex $rows 0]
    foreach row $rows {
        set above $row
        if {[lindex $row 0] >= $length - $slack} {
            break
        }
        set below $row
    }
    set span [expr {[lindex $above 0] - [lindex $below 0]}]
    set weight [expr {$span > 0 ? ($length - [lindex $below 0]) / $span : 0.0}]

    set result [dict create L [expr {double($length)}]]
    variable columns
    foreach name [lrange $columns 1 end] low [lrange $below 1 end] high [lrange $above 1 end] {
        dict set result $name [expr {(1.0 - $weight) * $low + $weight * $high}]
    }
    return $result
}

# A_VT (mV um) of a pair from the fit over the Pelgrom bench
proc kit::avt {type width length} {
    variable pelgrom
    variable pelgrom_fit
    variable slack
    loaded
    check_type $type
    check_size W $width
    check_size L $length

    set rows [lrange [dict get $pelgrom $type] 1 end]
    set widths  [lsort -real -unique [lmap row $rows {lindex $row 0}]]
    set lengths [lsort -real -unique [lmap row $rows {lindex $row 1}]]
    foreach name {W L} value [list $width $length] range [list $widths $lengths] {
        set low  [lindex $range 0]
        set high [lindex $range end]
        if {$value < $low - $slack || $value > $high + $slack} {
            error "kit: $name $value um of $type lies outside the Pelgrom grid, $low to $high um"
        }
    }
    fit_value [dict get $pelgrom_fit $type] $width $length
}

# Sigma (mV) of the threshold difference of a pair
proc kit::sigma_vt {type width length} {
    set avt [avt $type $width $length]
    expr {$avt / sqrt(double($width) * $length)}
}
