# ----------------------------------------------------------------------
# inputs.tcl    Readers of the specification, limits and wiring
# ----------------------------------------------------------------------

namespace eval inputs {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # SPICE scale factors
    variable scales {
        t    1e12
        g    1e9
        meg  1e6
        k    1e3
        mil  25.4e-6
        m    1e-3
        u    1e-6
        n    1e-9
        p    1e-12
        f    1e-15
        a    1e-18
    }

    # Functions a brace expression may call
    variable functions {abs sqrt exp log min max pow}

    variable number {(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?}
}

source [file join $inputs::root checks spice_lines.tcl]

# ----------------------------------------------------------------------
# Shared helpers
# ----------------------------------------------------------------------

proc inputs::slurp {path} {
    if {[catch {open $path r} channel]} {
        error "$path: cannot read ($channel)"
    }
    if {[catch {read $channel} text]} {
        close $channel
        error "$path: cannot read ($text)"
    }
    close $channel
    return $text
}

# Value of a SPICE number with an optional scale factor, or an error
proc inputs::si {text} {
    variable scales
    variable number
    set pattern "^(\[-+\]?$number)(meg|mil|\[tgkmunpfa\])?\$"
    if {![regexp $pattern [string tolower $text] -> value scale]} {
        error "\"$text\" is not a number"
    }
    if {$scale eq ""} {
        return [expr {double($value)}]
    }
    expr {$value * [dict get $scales $scale]}
}

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

# Dict name -> value in SI units of every .param of a SPICE file
proc inputs::params {path} {
    set text [slurp $path]
    set values [dict create]
    set assignment {^\s*([a-z_][a-z0-9_]*)\s*=\s*(\{[^\{\}]*\}|'[^']*'|[^\s\{\}'=]+)}

    foreach entry [spice_lines $text] {
        lassign $entry line content
        set content [string trim $content]
        if {$content eq "" || [string match {\**} $content]} {
            continue
        }
        set where "$path:$line"
        if {![regexp {^\.param\s+(.*)$} [string tolower $content] -> rest]} {
            error "$where: not a .param line: $content"
        }

        while {[string trim $rest] ne ""} {
            if {![regexp $assignment $rest whole name value]} {
                error "$where: cannot parse \"[string trim $rest]\""
            }
            set rest [string range $rest [string length $whole] end]
            if {[dict exists $values $name]} {
                error "$where: parameter $name is set twice"
            }
            if {[catch {evaluate $value $values} result]} {
                error "$where: parameter $name: $result"
            }
            dict set values $name $result
        }
    }
    return $values
}

# A plain value or a brace or quoted expression over known parameters
proc inputs::evaluate {value known} {
    variable functions
    variable number

    set first [string index $value 0]
    if {$first ne "\{" && $first ne "'"} {
        return [si $value]
    }
    set body [string range $value 1 end-1]

    # Tokens are rebuilt into an expr string, so no Tcl substitution or
    # command can reach expr from the file.
    set expression ""
    set position 0
    set length [string length $body]
    while {$position < $length} {
        set rest [string range $body $position end]
        if {[regexp {^\s+} $rest blank]} {
            incr position [string length $blank]
            continue
        }
        if {[regexp "^($number)(meg|mil|\[tgkmunpfa\])?(?!\[a-z0-9_.\])" $rest whole]} {
            append expression " [si $whole]"
        } elseif {[regexp {^[a-z_][a-z0-9_]*} $rest whole]} {
            if {[regexp "^$whole\\s*\\(" $rest]} {
                if {$whole ni $functions} {
                    error "unknown function $whole in \{$body\}"
                }
                append expression " $whole"
            } elseif {[dict exists $known $whole]} {
                append expression " [dict get $known $whole]"
            } else {
                error "unknown name $whole in \{$body\}"
            }
        } elseif {[regexp {^(\*\*|[-+*/(),^])} $rest whole]} {
            append expression " [string map {^ **} $whole]"
        } else {
            error "cannot parse \{$body\}"
        }
        incr position [string length $whole]
    }

    if {[string trim $expression] eq ""} {
        error "empty expression"
    }
    if {[catch {expr "double($expression)"} result]} {
        error "cannot evaluate \{$body\} ($result)"
    }
    return $result
}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

# Dict with corners (name -> process vdd temp) and rows (name -> the
# row's own keys) of a specification table
proc inputs::limits {path} {
    set table [toml::read $path]

    set corners [dict create]
    set index 0
    foreach corner [expr {[dict exists $table corner] ? [dict get $table corner] : {}}] {
        incr index
        if {![dict exists $corner name]} {
            error "$path: corner $index has no name"
        }
        set name [dict get $corner name]
        if {[dict exists $corners $name]} {
            error "$path: corner $name is given twice"
        }
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: corner $name has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner $name has a non-numeric $key\
                    \"[dict get $corner $key]\""
            }
        }
        dict set corners $name [dict filter $corner key process vdd temp]
    }

    set rows [dict create]
    set index 0
    foreach row [expr {[dict exists $table spec] ? [dict get $table spec] : {}}] {
        incr index
        if {![dict exists $row name]} {
            error "$path: row $index has no name"
        }
        set name [dict get $row name]
        if {[dict exists $rows $name]} {
            error "$path: row $name is given twice"
        }
        if {![dict exists $row figure]} {
            error "$path: row $name has no figure"
        }
        foreach key {min max} {
            if {[dict exists $row $key] && ![string is double -strict [dict get $row $key]]} {
                error "$path: row $name has a non-numeric $key \"[dict get $row $key]\""
            }
        }
        if {[dict exists $row samples] && ![string is entier -strict [dict get $row samples]]} {
            error "$path: row $name has a non-integer samples \"[dict get $row samples]\""
        }
        if {[dict exists $row stretch] && ![string is boolean -strict [dict get $row stretch]]} {
            error "$path: row $name has a non-boolean stretch \"[dict get $row stretch]\""
        }
        if {[dict exists $row corners]} {
            foreach corner [dict get $row corners] {
                if {![dict exists $corners $corner]} {
                    error "$path: row $name names the unknown corner $corner"
                }
            }
        }
        dict set rows $name [dict remove $row name]
    }

    if {[dict size $rows] == 0} {
        error "$path: no \[\[spec\]\] row"
    }
    dict create corners $corners rows $rows
}

# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------

# Net of a piece, the text before the first double underscore
proc inputs::base_name {piece} {
    set index [string first __ $piece]
    if {$index > 0} {
        return [string range $piece 0 [expr {$index - 1}]]
    }
    return $piece
}

# Dict net -> {cap_ff C res_ohm R} of subcircuit CELL of an RC-extracted
# netlist.  Names are folded to lower case because SPICE ignores case.
proc inputs::wiring {path cell} {
    set text [slurp $path]
    set cell [string tolower $cell]

    set wiring     [dict create]
    set found      0
    set inside     0
    set ends       0
    set capacitors 0
    set resistors  0

    foreach entry [spice_lines $text] {
        lassign $entry line content
        set given [regexp -all -inline {\S+} $content]
        set words [string tolower $given]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set where "$path:$line"
        set element [lindex $given 0]
        set first [lindex $words 0]
        set nodes [lrange $words 1 end]

        # Subcircuit bounds
        if {$first eq ".subckt"} {
            if {$inside} {
                error "$where: .subckt inside subcircuit $cell"
            }
            if {[lindex $nodes 0] eq $cell} {
                if {$found} {
                    error "$where: subcircuit $cell is defined twice"
                }
                set found  1
                set inside 1
                set start  $line
                foreach port [lrange $nodes 1 end] {
                    if {[string first = $port] >= 0} break
                    set wiring [touch $wiring [base_name $port]]
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$inside} {
                set ends 1
            }
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }

        switch -glob -- $first {
            c* - r* {
                if {[llength $words] != 4} {
                    error "$where: $element has [llength $words] fields,\
                        not a name, two nodes and a value"
                }
                lassign $nodes one two
                if {[catch {si [lindex $given 3]} amount]} {
                    error "$where: $element value $amount"
                }
                set one [base_name $one]
                set two [base_name $two]
                set wiring [touch $wiring $one]
                set wiring [touch $wiring $two]
                if {[string match c* $first]} {
                    incr capacitors
                    set femtofarads [expr {$amount * 1e15}]
                    dict set wiring $one cap_ff [expr {[dict get $wiring $one cap_ff] + $femtofarads}]
                    if {$two ne $one} {
                        dict set wiring $two cap_ff [expr {[dict get $wiring $two cap_ff] + $femtofarads}]
                    }
                } else {
                    incr resistors
                    if {$two eq $one} {
                        dict set wiring $one res_ohm [expr {[dict get $wiring $one res_ohm] + $amount}]
                    }
                }
            }
            m* {
                foreach node [lrange $nodes 0 3] {
                    set wiring [touch $wiring [base_name $node]]
                }
            }
            d* {
                foreach node [lrange $nodes 0 1] {
                    set wiring [touch $wiring [base_name $node]]
                }
            }
            x* {
                # Nodes are the words before the first parameter, less
                # the last, which names the model or subcircuit.
                set terminals {}
                foreach word $nodes {
                    if {[string first = $word] >= 0} break
                    lappend terminals $word
                }
                foreach node [lrange $terminals 0 end-1] {
                    set wiring [touch $wiring [base_name $node]]
                }
            }
            .* {}
            default {
                error "$where: cannot parse \"[string trim $content]\""
            }
        }
    }

    if {!$found} {
        error "$path: no subcircuit $cell"
    }
    if {!$ends} {
        error "$path:$start: subcircuit $cell has no .ends"
    }

    # A netlist without parasitics would give zero wiring everywhere, so
    # it is refused rather than read as ideal.
    if {$capacitors == 0 || $resistors == 0} {
        error "$path: subcircuit $cell holds $capacitors capacitors and\
            $resistors resistors, so it is not an RC-extracted netlist"
    }
    return $wiring
}

proc inputs::touch {wiring net} {
    if {![dict exists $wiring $net]} {
        dict set wiring $net [dict create cap_ff 0.0 res_ohm 0.0]
    }
    return $wiring
}
