# ----------------------------------------------------------------------
# butterfly.test    Tests of the static noise margin script
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

set cases build/tests/butterfly

# Ideal butterflies in a fresh folder, and the script's exit status and
# output on them
proc ideal {name vdd trip_a trip_b} {
    set folder $::cases/$name
    file delete -force $folder
    exec tclsh tests/cases/butterfly_cases.tcl $folder $vdd $trip_a $trip_b
    return $folder
}

proc margins {folder} {
    if {[catch {exec tclsh benches/butterfly.tcl $folder 2>@1} text options]} {
        regsub {\n?child process exited abnormally$} $text "" text
        return [list [lindex [dict get $options -errorcode] 2] $text]
    }
    list 0 $text
}

proc value {text name} {
    set found {}
    foreach {- number} [regexp -all -inline -line "^$name = (\\S+)\$" $text] {
        lappend found $number
    }
    return $found
}

# Within one step of the 5 mV sweep of the hand figure
proc near_mv {value target} {
    expr {abs($value - $target) <= 5.0}
}

# ----------------------------------------------------------------------
# Ideal inverters, whose squares are known by hand
# ----------------------------------------------------------------------

# Trips at 0.6 V and 0.9 V of 1.8 V: lobes min(0.6, 0.9) and min(1.2, 0.9)
test butterfly-unequal-first "the smaller lobe sets the margin, first lobe smaller" -body {
    lassign [margins [ideal unequal_first 1.8 0.6 0.9]] status text
    lassign [value $text hold_lobes_mv] one two
    list $status [near_mv [value $text hold_snm_mv] 600] [near_mv $one 600] [near_mv $two 900] \
        [near_mv [value $text read_snm_mv] 600]
} -result {0 1 1 1 1}

test butterfly-unequal-second "the smaller lobe sets the margin, second lobe smaller" -body {
    lassign [margins [ideal unequal_second 1.8 0.9 0.6]] status text
    lassign [value $text hold_lobes_mv] one two
    list $status [near_mv [value $text hold_snm_mv] 600] [near_mv $one 900] [near_mv $two 600]
} -result {0 1 1 1}

test butterfly-balanced "trips at half the supply give half the supply" -body {
    lassign [margins [ideal balanced 1.5 0.75 0.75]] status text
    list $status [near_mv [value $text hold_snm_mv] 750] [near_mv [value $text read_snm_mv] 750]
} -result {0 1 1}

# ----------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------

test butterfly-missing "a missing curve gives no margin" -body {
    set folder [ideal missing 1.8 0.9 0.9]
    file delete $folder/butterfly_read_b.txt
    lassign [margins $folder] status text
    list $status [regexp {cannot read .*butterfly_read_b\.txt} $text] [llength [value $text read_snm_mv]]
} -result {1 1 0}

test butterfly-garbled-value "a value that is not a number gives no margin" -body {
    set folder [ideal garbled_value 1.8 0.9 0.9]
    set channel [open $folder/butterfly_hold_a.txt a]
    puts $channel "1.0 1.0 1.0 nan7"
    close $channel
    lassign [margins $folder] status text
    list $status [regexp {butterfly_hold_a\.txt:362: "nan7" is not a number} $text]
} -result {1 1}

test butterfly-garbled-columns "a line of three columns gives no margin" -body {
    set folder [ideal garbled_columns 1.8 0.9 0.9]
    set channel [open $folder/butterfly_hold_b.txt a]
    puts $channel "1.0 1.0 1.0"
    close $channel
    lassign [margins $folder] status text
    list $status [regexp {butterfly_hold_b\.txt:362: 3 columns, not 4} $text]
} -result {1 1}

cleanupTests
