# ----------------------------------------------------------------------
# guard_ring.test    Tests of the guard ring check
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

set python python3
if {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
}
set folder build/tests/guard_ring
set table  tests/cases/guard_ring_table.txt

# GDS is never committed, so the cases are written afresh on each run
file delete -force $folder
exec $python tests/cases/guard_ring_cases.py $folder

# Run the check on a GDS and return {exit_status output}.  exec appends
# a line of its own to the output of a failed command, and it is dropped
# here.
proc check {gds {table ""}} {
    set command [list $::python layout/check_guard_ring.py $gds]
    if {$table ne ""} {
        lappend command $table
    }
    if {[catch {exec {*}$command 2>@1} text options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $text
        }
        regsub {\n?child process exited abnormally$} $text "" text
        return [list $status $text]
    }
    list 0 $text
}

proc case {name} {
    return $::folder/$name.gds
}

# Verdict of one ring, PASS or FAIL with its reason
proc ring_verdict {text ring} {
    if {![regexp -line "^$ring\[ \t\]+(PASS|FAIL)(?:\[ \t\]+(.*))?$" $text -> verdict reason]} {
        error "no verdict of ring $ring in: $text"
    }
    string trim "$verdict $reason"
}

# Figures row of one ring as {loop contacts stretch channels}
proc figures {text ring} {
    set pattern {^(\S+)[ \t]+[pn]tap[ \t]+\S+[ \t]+(\S+ x \S+|-)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S.*)$}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> name loop contacts stretch channels] && $name eq $ring} {
            return [list $loop $contacts $stretch $channels]
        }
    }
    error "no figures of ring $ring in: $text"
}

proc final_verdict {text} {
    if {![regexp -line {^guard rings: (PASS|FAIL|not checked)$} $text -> verdict]} {
        error "no final verdict in: $text"
    }
    return $verdict
}

proc has_ring_verdict {text} {
    regexp -line {^\S+[ \t]+(PASS|FAIL)\M} $text
}

# ----------------------------------------------------------------------
# Closed ring
# ----------------------------------------------------------------------

test guard-ring-closed "a closed ptap ring tied to vss on metal3 passes" -body {
    lassign [check [case closed] $table] status text
    list $status [ring_verdict $text guard] [figures $text guard] [final_verdict $text]
} -result {0 PASS {{4.000 x 15.000} 104 0.730 {2/2 nmos}} PASS}

test guard-ring-none "a cell listed with no ring passes" -body {
    lassign [check [case bare] $table] status text
    list $status [regexp -line {^bare has no guard ring in } $text] [final_verdict $text]
} -result {0 1 PASS}

# ----------------------------------------------------------------------
# Rings that fail
# ----------------------------------------------------------------------

test guard-ring-gap "a ring with a 0.4 um gap in its left side fails" -body {
    lassign [check [case gap] $table] status text
    list $status [ring_verdict $text guard] [final_verdict $text]
} -result {1 {FAIL no closed loop of ptap around (0.000, 7.500), open near (-1.950, 7.200)} FAIL}

test guard-ring-wrong-tap "an ntap ring listed as ptap fails" -body {
    lassign [check [case ntap] $table] status text
    list $status [ring_verdict $text guard] [final_verdict $text]
} -result {1 {FAIL the tap loop around the area is ntap, not ptap} FAIL}

test guard-ring-wrong-net "a ring tied to vdd where vss is listed fails" -body {
    lassign [check [case wrong_net] $table] status text
    list $status [ring_verdict $text guard] [final_verdict $text]
} -result {1 {FAIL tied to vdd, not to vss} FAIL}

test guard-ring-short "a ring tied to both vss and vdd fails" -body {
    lassign [check [case short] $table] status text
    list $status [ring_verdict $text guard] [final_verdict $text]
} -result {1 {FAIL tied to vss and also to vdd} FAIL}

test guard-ring-loose-label "a ring whose vss label lies off the metal fails" -body {
    lassign [check [case loose] $table] status text
    list $status [ring_verdict $text guard] [final_verdict $text]
} -result {1 {FAIL tied to no label, not to vss (its vss label at (0.000, 0.150) lies on no met3)} FAIL}

test guard-ring-astray "a ring that closes below its upper NMOS fails" -body {
    lassign [check [case astray] $table] status text
    list $status [ring_verdict $text guard] [lindex [figures $text guard] 3] [final_verdict $text]
} -result {1 {FAIL 1 of 2 NMOS channels lie outside the ring's hole, the first at (-1.000, 9.400) to (1.000, 9.550)} {1/2 nmos} FAIL}

# ----------------------------------------------------------------------
# Contact spacing
# ----------------------------------------------------------------------

test guard-ring-contacts-over "contacts 6.01 um apart fail" -body {
    lassign [check [case sparse] $table] status text
    list $status [ring_verdict $text guard] [lindex [figures $text guard] 2] [final_verdict $text]
} -result {1 {FAIL 6.010 um of ring without a contact around (1.850, 7.025) (limit 6 um)} 6.010 FAIL}

test guard-ring-contacts-under "contacts 5.99 um apart pass" -body {
    lassign [check [case spaced] $table] status text
    list $status [ring_verdict $text guard] [lindex [figures $text guard] 2] [final_verdict $text]
} -result {0 PASS 5.990 PASS}

# ----------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------

test guard-ring-missing-gds "a missing GDS is not checked" -body {
    lassign [check [case absent] $table] status text
    list $status [regexp {check_guard_ring: build/tests/guard_ring/absent\.gds: no GDS file} $text] \
        [has_ring_verdict $text] [final_verdict $text]
} -result {2 1 0 {not checked}}

test guard-ring-garbled-gds "a GDS cut short is not checked" -body {
    lassign [check [case garbled] $table] status text
    list $status [regexp {garbled\.gds: cannot read the GDS \(} $text] \
        [has_ring_verdict $text] [final_verdict $text]
} -result {2 1 0 {not checked}}

test guard-ring-no-cell "a GDS without a cell is not checked" -body {
    lassign [check [case no_cell] $table] status text
    list $status [regexp {no_cell\.gds: no top cell} $text] [final_verdict $text]
} -result {2 1 {not checked}}

test guard-ring-no-entry "a cell missing from the table is not checked" -body {
    lassign [check [case stray] $table] status text
    list $status [regexp {guard_ring_table\.txt: no entry for cell stray} $text] \
        [has_ring_verdict $text] [final_verdict $text]
} -result {2 1 0 {not checked}}

test guard-ring-garbled-fields "a table line with a corner dropped is not checked" -body {
    lassign [check [case closed] tests/cases/guard_ring_garbled_fields.txt] status text
    list $status [regexp {guard_ring_garbled_fields\.txt:6: 8 fields} $text] \
        [has_ring_verdict $text] [final_verdict $text]
} -result {2 1 0 {not checked}}

test guard-ring-garbled-value "a table corner that is not a number is not checked" -body {
    lassign [check [case closed] tests/cases/guard_ring_garbled_value.txt] status text
    list $status [regexp {guard_ring_garbled_value\.txt:6: area "-2\.000 0\.000 2\.0o0 15\.000" is not four numbers} $text] \
        [has_ring_verdict $text] [final_verdict $text]
} -result {2 1 0 {not checked}}

test guard-ring-missing-table "a missing table is not checked" -body {
    lassign [check [case closed] tests/cases/guard_ring_absent.txt] status text
    list $status [regexp {guard_ring_absent\.txt: cannot read the table} $text] [final_verdict $text]
} -result {2 1 {not checked}}

# ----------------------------------------------------------------------
# Built cells, after make gds
# ----------------------------------------------------------------------

test guard-ring-built-cells "every built cell passes against the project's table" -body {
    set found {}
    foreach cell {sa_latch sram_6t sa_precharge sa_colmux sa_column} {
        lassign [check build/gds/$cell.gds] status text
        lappend found $cell $status [final_verdict $text]
    }
    set found
} -result {sa_latch 0 PASS sram_6t 0 PASS sa_precharge 0 PASS sa_colmux 0 PASS sa_column 0 PASS}

test guard-ring-amplifier-rings "the amplifier alone and in the slice has its five rings" -body {
    set found {}
    foreach cell {sa_latch sa_column} {
        lassign [check build/gds/$cell.gds] status text
        foreach ring {nmos_latch nmos_input lower_well reset_well array_well} {
            lappend found [ring_verdict $text $ring] [lindex [figures $text $ring] 3]
        }
    }
    set found
} -result [lrepeat 2 PASS {10/10 nmos} PASS {16/16 nmos} PASS {14/14 pmos} PASS {2/2 pmos} PASS {4/4 pmos}]

cleanupTests
