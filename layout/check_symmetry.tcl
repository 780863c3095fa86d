# ----------------------------------------------------------------------
# check_symmetry.tcl    Matched-pair capacitance of an extracted netlist
# ----------------------------------------------------------------------
# Usage: tclsh layout/check_symmetry.tcl NETLIST ?PAIRS?
# PAIRS lists the pair nets, first and second member of each pair in
# turn, for a netlist whose nets carry other names (the amplifier inside
# the read-path slice); without it the amplifier's own pairs are used.
# Exits 0 on PASS, 1 on FAIL and 2 when the netlist cannot be checked.

source [file join [file dirname [file normalize [info script]]] .. checks spice_lines.tcl]

# Matched pairs of the amplifier, first member and second
set pairs {{q qb} {x1 x2} {g1 g2} {dout doutb} {bl blb}}

# Limits in percent of the smaller total and in fF
set total_limit     3.0
set coupling_limit  0.1

# Allow 1e-9 for rounding in the sums, so a value exactly at a limit
# passes on every platform.
set rounding        1e-9

# SPICE scale factors
set scales {
    t    1e12
    g    1e9
    meg  1e6
    k    1e3
    m    1e-3
    mil  25.4e-6
    u    1e-6
    n    1e-9
    p    1e-12
    f    1e-15
    a    1e-18
}

proc give_up {where text} {
    puts stderr "check_symmetry: $where: $text"
    puts stderr "symmetry: not checked"
    exit 2
}

# Net of a piece, the text before the first double underscore
proc base_name {piece} {
    set index [string first __ $piece]
    if {$index > 0} {
        return [string range $piece 0 [expr {$index - 1}]]
    }
    return $piece
}

# Farads of a SPICE value, or an error.  A bare trailing f is femto in
# SPICE, and 1.2ff is taken as femtofarads.
proc farads {text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpfa])?f?$}
    if {![regexp $pattern [string tolower $text] -> number scale]} {
        error "\"$text\" is not a number"
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $::scales $scale]}
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh layout/check_symmetry.tcl NETLIST ?PAIRS?"
    exit 2
}
set netlist [lindex $argv 0]

# Pairs given on the command line: an even number of distinct net names
if {[llength $argv] == 2} {
    set names [lindex $argv 1]
    if {[catch {llength $names} count] || $count == 0 || $count % 2 != 0} {
        give_up pairs "\"$names\" is not a list of pairs of net names"
    }
    foreach name $names {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            give_up pairs "\"$name\" is not a net name"
        }
    }
    if {[llength [lsort -unique $names]] != $count} {
        give_up pairs "a net is named twice in \"$names\""
    }
    set pairs {}
    foreach {one two} $names {
        lappend pairs [list $one $two]
    }
}

if {[catch {open $netlist r} channel]} {
    give_up $netlist "cannot read the netlist ($channel)"
}
if {[catch {read $channel} text]} {
    close $channel
    give_up $netlist "cannot read the netlist ($text)"
}
close $channel

# ----------------------------------------------------------------------
# Logical lines
# ----------------------------------------------------------------------

set lines [spice_lines $text]
set last_line [llength [split $text \n]]

# ----------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------

# Names are folded to lower case because SPICE ignores case
set subcircuit   ""
set subckt_line  0
set ends_line    0
set inside       0
set nets         [dict create]
set total        [dict create]
set coupling     [dict create]

proc add_nets {pieces} {
    foreach piece $pieces {
        dict set ::nets [base_name $piece] 1
    }
}

proc add_to {name key value} {
    upvar #0 $name sums
    if {[dict exists $sums $key]} {
        set value [expr {[dict get $sums $key] + $value}]
    }
    dict set sums $key $value
}

foreach entry $lines {
    lassign $entry number line
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} {
        continue
    }
    set where "$netlist:$number"
    set first [string tolower [lindex $words 0]]
    set nodes [string tolower [lrange $words 1 end]]

    switch -glob -- $first {
        .subckt {
            if {$subcircuit ne ""} {
                give_up $where "a second .subckt, after line $subckt_line\
                    (rule: the netlist is one flat subcircuit)"
            }
            if {[llength $words] < 2} {
                give_up $where ".subckt has no name"
            }
            set subcircuit  [lindex $nodes 0]
            set subckt_line $number
            set inside      1
            add_nets [lrange $nodes 1 end]
        }
        .ends {
            if {$inside} {
                set ends_line $number
            }
            set inside 0
        }
        .* {}
        c* {
            if {!$inside} continue
            if {[llength $words] != 4} {
                give_up $where "capacitor [lindex $words 0] has [llength $words]\
                    fields (rule: name, two nodes and a value)"
            }
            set name  [lindex $words 0]
            set value [lindex $words 3]
            lassign $nodes one two
            if {[catch {farads $value} capacitance]} {
                give_up $where "capacitor $name value $capacitance"
            }
            add_nets [list $one $two]
            set one [base_name $one]
            set two [base_name $two]
            if {$one eq $two} continue
            set femtofarads [expr {$capacitance * 1e15}]
            add_to total $one $femtofarads
            add_to total $two $femtofarads
            add_to coupling [list $one $two] $femtofarads
            add_to coupling [list $two $one] $femtofarads
        }
        r* - d* {
            if {$inside} {
                add_nets [lrange $nodes 0 1]
            }
        }
        m* {
            if {$inside} {
                add_nets [lrange $nodes 0 3]
            }
        }
        x* {
            # Nodes are the words before the first parameter, less the
            # last of them, which names the model or subcircuit.
            if {!$inside} continue
            set terminals {}
            foreach word $nodes {
                if {[string first = $word] >= 0} break
                lappend terminals $word
            }
            add_nets [lrange $terminals 0 end-1]
        }
    }
}

if {$subcircuit eq ""} {
    give_up $netlist "no .subckt line in $last_line lines"
}
if {$ends_line == 0} {
    give_up "$netlist:$subckt_line" ".subckt $subcircuit has no .ends"
}

# ----------------------------------------------------------------------
# Pair nets
# ----------------------------------------------------------------------

set mirror [dict create]
foreach pair $pairs {
    lassign $pair one two
    dict set mirror $one $two
    dict set mirror $two $one
}

proc mirrored {net} {
    if {[dict exists $::mirror $net]} {
        return [dict get $::mirror $net]
    }
    return $net
}

foreach pair $pairs {
    foreach net $pair {
        if {![dict exists $nets $net]} {
            give_up "$netlist:$subckt_line" "pair net $net does not appear in\
                subcircuit $subcircuit"
        }
        if {![dict exists $total $net] || [dict get $total $net] <= 0} {
            give_up "$netlist:$subckt_line" "pair net $net carries no\
                capacitance, so the netlist is not an extracted one"
        }
    }
}

proc coupled {from to} {
    set key [list $from $to]
    if {[dict exists $::coupling $key]} {
        return [dict get $::coupling $key]
    }
    return 0.0
}

proc partners {net} {
    set found {}
    dict for {key value} $::coupling {
        if {[lindex $key 0] eq $net} {
            lappend found [lindex $key 1]
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

set results {}
foreach pair $pairs {
    lassign $pair one two
    set first   [dict get $total $one]
    set second  [dict get $total $two]
    set smaller [expr {min($first, $second)}]
    set percent [expr {($first - $second) / $smaller * 100.0}]

    set others [partners $one]
    foreach net [partners $two] {
        lappend others [mirrored $net]
    }
    set worst 0.0
    set worst_net -
    foreach net [lsort -unique $others] {
        set difference [expr {[coupled $one $net] - [coupled $two [mirrored $net]]}]
        if {abs($difference) > abs($worst)} {
            set worst $difference
            set worst_net $net
            if {[mirrored $net] ne $net} {
                set worst_net $net/[mirrored $net]
            }
        }
    }

    set reasons {}
    if {abs($percent) > $total_limit + $rounding} {
        lappend reasons [format "totals differ by %.2f%% (limit %g%%)" \
                             [expr {abs($percent)}] $total_limit]
    }
    if {abs($worst) > $coupling_limit + $rounding} {
        lappend reasons [format "coupling to %s differs by %.3f fF (limit %g fF)" \
                             $worst_net [expr {abs($worst)}] $coupling_limit]
    }
    lappend results [list $one/$two $first $second $percent $worst $worst_net $reasons]
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

# Signed figure, with no sign on a value that rounds to zero
proc signed {value digits} {
    set text [format %+.${digits}f $value]
    if {[regexp {^[-+]0\.0+$} $text]} {
        return [string range $text 1 end]
    }
    return $text
}

set layout "%-12s %10s %10s %12s %16s   %s"
puts "symmetry of $netlist, subcircuit $subcircuit"
puts ""
puts [format $layout pair first second difference "worst coupling" net]
puts [string trimright [format $layout "" fF fF % "difference fF" ""]]
foreach result $results {
    lassign $result name first second percent worst worst_net
    if {[signed $worst 3] eq "0.000"} {
        set worst_net -
    }
    puts [format $layout $name [format %.3f $first] [format %.3f $second] \
              [signed $percent 2] [signed $worst 3] $worst_net]
}
puts ""

set verdict PASS
foreach result $results {
    lassign $result name - - - - - reasons
    if {[llength $reasons] == 0} {
        puts [format "%-12s PASS" $name]
    } else {
        puts [format "%-12s FAIL   %s" $name [join $reasons ", and "]]
        set verdict FAIL
    }
}
puts "symmetry: $verdict"
exit [expr {$verdict eq "FAIL"}]
