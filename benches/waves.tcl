# ----------------------------------------------------------------------
# waves.tcl    PWL sources for the generated bench decks
# ----------------------------------------------------------------------

# Start of each item of a schedule, as a parameter expression, and the
# end of the schedule after them.  An item of kind 1 takes long, any
# other short.
proc starts {kinds long short} {
    set starts {}
    set longs 0
    set shorts 0
    foreach kind $kinds {
        lappend starts "tstart+$longs*$long+$shorts*$short"
        if {$kind} {
            incr longs
        } else {
            incr shorts
        }
    }
    lappend starts "tstart+$longs*$long+$shorts*$short"
}

# A PWL list that holds each level from its time and moves over tedge.
# levels is a list of {time level} in time order, from time 0.
proc pwl {levels} {
    set points {}
    set last {}
    foreach entry $levels {
        lassign $entry time level
        if {$last eq ""} {
            lappend points 0 $level
        } elseif {$level ne $last} {
            lappend points $time $last "[string range $time 0 end-1]+tedge\}" $level
        }
        set last $level
    }
    return $points
}

# SPICE lines of a source, at most a few points a line
proc wave {name plus minus levels} {
    set points [pwl $levels]
    set lines [list "$name $plus $minus pwl("]
    for {set i 0} {$i < [llength $points]} {incr i 8} {
        lappend lines "+ [join [lrange $points $i [expr {$i + 7}]] { }]"
    }
    lappend lines "+ )"
    join $lines \n
}

# ----------------------------------------------------------------------
# The slice under test and its column loads
# ----------------------------------------------------------------------

# Instance, supply, output loads, the bench part of each column load,
# the resistors that hold the floating lines at VDD for the operating
# point (10 us on 100 fF), and a small-signal probe on each line
proc slice_under_test {} {
    return "xdut bl0 blb0 bl1 blb1 mbl mblb wl0 wl1 wl2 wl3 pre_b sel0 sel1 sel_b0 sel_b1 sae dout doutb vamp 0 sa_column
vamp vamp 0 {vdd}
cdout  dout  0 {cload}
cdoutb doutb 0 {cload}

* Column loads: the bench part is set in the control block so that each
* line carries cbl with its drawn capacitance.  The resistors hold the
* floating lines at VDD for the operating point and are 10 us on 100 fF.
cbl0  bl0  0 {cbl}
cblb0 blb0 0 {cbl}
cbl1  bl1  0 {cbl}
cblb1 blb1 0 {cbl}
rbl0  bl0  vamp 100meg
rblb0 blb0 vamp 100meg
rbl1  bl1  vamp 100meg
rblb1 blb1 vamp 100meg

* Small-signal probe of each line for its capacitance, off in the
* transient
iac_bl0  0 bl0  dc 0 ac 0
iac_blb0 0 blb0 dc 0 ac 0
iac_bl1  0 bl1  dc 0 ac 0
iac_blb1 0 blb1 dc 0 ac 0
"
}

# Start of the control block: each line's drawn capacitance, with
# everything off and the lines at VDD, from the probe's current over the
# line's voltage at 1 MHz less the bench capacitor; the bench capacitor
# then takes the rest of cbl, and the total is measured again.  Reads
# the stop time from node t_stop and cbl from node c_bl.
proc line_loads {} {
    set text ".control
* Drawn capacitance of each line, everything off and the lines at VDD:
* the probe's current over the line's voltage at 1 MHz, less the bench
* capacitor.  The bench capacitor then takes the rest of cbl.
op
let target = v(c_bl)
set target = \$&target
let tstop = v(t_stop)
set tstop = \$&tstop

"
    foreach line {bl0 blb0 bl1 blb1} {
        append text "alter @iac_$line\[acmag\] = 1
ac lin 1 1meg 1meg
let drawn = imag(1 / v($line)) / (2 * pi * 1meg) - @c$line\[capacitance\]
let drawn_ff = drawn * 1e15
echo drawn_ff = \$&drawn_ff
let bench = \$target - drawn
alter c$line = \$&bench
alter @iac_$line\[acmag\] = 0
"
    }
    append text "
* Each line's capacitance as the bench now has it
"
    foreach line {bl0 blb0 bl1 blb1} {
        append text "alter @iac_$line\[acmag\] = 1
ac lin 1 1meg 1meg
let load = imag(1 / v($line)) / (2 * pi * 1meg) * 1e15
echo cbl_ff = \$&load
alter @iac_$line\[acmag\] = 0
"
    }
    return [string trimright $text \n]
}
