# ----------------------------------------------------------------------
# butterfly_cases.tcl    Ideal butterflies for the noise margin tests
# ----------------------------------------------------------------------
# Usage: tclsh tests/cases/butterfly_cases.tcl FOLDER VDD TRIP_A TRIP_B
#
# Writes butterfly_hold_{a,b}.txt and butterfly_read_{a,b}.txt in the
# columns of ngspice's wrdata, for two ideal inverters that switch
# fully at TRIP_A (qb against q) and TRIP_B (q against qb).  The lobes
# are then the rectangles [0, TRIP_A] x [TRIP_B, VDD] and
# [TRIP_A, VDD] x [0, TRIP_B], so each lobe's square has the side
# min(TRIP_A, VDD - TRIP_B) or min(VDD - TRIP_A, TRIP_B).

lassign $argv folder vdd trip_a trip_b
file mkdir $folder
set steps 360

foreach mode {hold read} {
    set first [open [file join $folder butterfly_${mode}_a.txt] w]
    set second [open [file join $folder butterfly_${mode}_b.txt] w]
    for {set i 0} {$i <= $steps} {incr i} {
        set forced [expr {$vdd * $i / double($steps)}]
        set qb [expr {$forced < $trip_a ? $vdd : 0.0}]
        set q [expr {$forced < $trip_b ? $vdd : 0.0}]
        puts $first [format "%.10e %.10e %.10e %.10e" $forced $forced $forced $qb]
        puts $second [format "%.10e %.10e %.10e %.10e" $forced $q $forced $forced]
    }
    close $first
    close $second
}
