# ----------------------------------------------------------------------
# check_pitch.tcl    Amplifier width against the two-column pitch
# ----------------------------------------------------------------------
# Usage: tclsh layout/check_pitch.tcl REPORT
# Exits 0 on PASS, 1 on FAIL and 2 when the report cannot be checked.

package require json

# Columns of bit cells that one amplifier serves
set columns 2

# Allow 1e-9 for rounding, so a width exactly at the pitch passes
set rounding 1e-9

set number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

proc give_up {text} {
    puts stderr "check_pitch: $text"
    puts stderr "pitch: not checked"
    exit 2
}

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh layout/check_pitch.tcl REPORT"
    exit 2
}
set path [lindex $argv 0]

if {[catch {open $path r} channel]} {
    give_up "$path: cannot read the report ($channel)"
}
set text [read $channel]
close $channel
if {[catch {json::json2dict $text} report]} {
    give_up "$path: not a JSON report ($report)"
}
if {[catch {dict get $report figures} figures]} {
    give_up "$path: the report has no figures"
}

# Widths in um, as the rows width_CELL of the configuration report them
foreach cell {sa_latch sram_6t} {
    set name spec.width_$cell
    if {![dict exists $figures $name]} {
        give_up "$path: the report has no figure $name"
    }
    set value [dict get $figures $name]
    if {![regexp $number $value] || $value <= 0} {
        give_up "$path: figure $name is \"$value\", not a width"
    }
    set width($cell) [expr {double($value)}]
}

set pitch [expr {$columns * $width(sram_6t)}]
puts [format "sa_latch %.3f um, sram_6t %.3f um, pitch of %d columns %.3f um" \
    $width(sa_latch) $width(sram_6t) $columns $pitch]
if {$width(sa_latch) > $pitch + $rounding} {
    puts [format "pitch: FAIL, sa_latch is %.3f um wider than the pitch" \
        [expr {$width(sa_latch) - $pitch}]]
    exit 1
}
puts "pitch: PASS"
