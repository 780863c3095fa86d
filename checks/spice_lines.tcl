# ----------------------------------------------------------------------
# spice_lines.tcl    Logical lines of a SPICE netlist
# ----------------------------------------------------------------------

# Each entry is {first_line_number text}, continuations joined
proc spice_lines {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}
