#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# energy_split.tcl    Sense energy split by PMOS supply group
# ----------------------------------------------------------------------
# Run from the project root after make netlist gds.  Runs the sense bench
# once at tt on the extracted layout through signoff, then reruns its
# deck with a 0 V source in the supply of each precharge, latch and
# output PMOS, and prints the energy of cycles 1 and 2 drawn by each
# group, the rest of the supply energy, and the levels of the inner
# nodes in cycle 1.

set out build/energy_split
file delete -force $out
# signoff sim exits non-zero on a missed row, so only its sense line counts
catch {exec signoff sim signoff/sense_amp.toml sense --corner tt --out $out 2>@1} text
if {![regexp -line {^sense tt: .*energy_fj=} $text]} {
    puts stderr $text
    error "the sense bench did not run"
}
set folder $out/spec/sense/tt
foreach name {run.sp cells.spice} {
    if {![file exists $folder/$name]} {
        error "no $folder/$name"
    }
}

# A net as the schematic names it.  RC extraction splits each net into
# pieces named NET__*, joined by the wire resistors.
proc base {net} {
    regsub {__.*$} $net {} net
    return $net
}

# PMOS groups by gate and source
proc group {line} {
    lassign $line name drain gate source body model
    set ends [list [base $drain] [base $source]]
    set gate [base $gate]
    if {![string match *pfet* $model] || "vdd" ni $ends} {
        return ""
    }
    if {$gate eq "sae"} {
        return vpre
    }
    if {$gate in {q qb} && ("dout" in $ends || "doutb" in $ends)} {
        return vout
    }
    if {$gate in {q qb}} {
        return vlat
    }
    return ""
}

set channel [open $folder/cells.spice]
set cells [read $channel]
close $channel

# Each grouped PMOS draws its supply through its own 0 V source, placed
# between the device and its piece of vdd, so the extracted supply
# wiring stays as it is and the groups add up to the total exactly.
set sources [dict create vpre {} vlat {} vout {}]
set lines {}
foreach line [split $cells \n] {
    set supply [group $line]
    if {$supply ne ""} {
        set words [split $line]
        set device [string tolower [lindex $words 0]]
        foreach index {1 3} {
            set piece [lindex $words $index]
            if {[base $piece] eq "vdd"} {
                lset words $index sense_$device
                break
            }
        }
        lappend lines [join $words]
        set line "v${supply}_$device $piece sense_$device 0"
        dict lappend sources $supply v${supply}_$device
    }
    lappend lines $line
}
foreach supply {vpre vlat vout} {
    if {[llength [dict get $sources $supply]] == 0} {
        error "no PMOS of group $supply in $folder/cells.spice"
    }
}
set cells [join $lines \n]

set channel [open $folder/run.sp]
set deck [read $channel]
close $channel

# Cycle windows as the sense bench's own energy measures give them
set windows {}
foreach cycle {1 2} {
    if {![regexp "meas tran q_cyc$cycle integ i\\(vamp\\) from=(\\S+) to=(\\S+)" $deck -> start stop]} {
        error "no energy window of cycle $cycle in $folder/run.sp"
    }
    lappend windows $cycle $start $stop
}

set measures {}
foreach {cycle start stop} $windows {
    foreach supply {vpre vlat vout} {
        append measures "let e_${supply}_$cycle = 0\n"
        foreach source [dict get $sources $supply] {
            append measures "meas tran q_${source}_$cycle integ i(v.xdut.$source) from=$start to=$stop\n"
            append measures "let e_${supply}_$cycle = e_${supply}_$cycle + q_${source}_$cycle * vs * 1e15\n"
        }
    }
    append measures "let e_other_$cycle = e_cyc$cycle - e_vpre_$cycle - e_vlat_$cycle - e_vout_$cycle\n"
    append measures "echo split_fj $cycle precharge \$&e_vpre_$cycle latch \$&e_vlat_$cycle"
    append measures " output \$&e_vout_$cycle other \$&e_other_$cycle\n"
}

# Nodes of cycle 1, 50 ps before SAE crosses half VDD and while the latch resolves
append measures "let t_before = t_sae1 - 50p\n"
append measures "let t_after = t_sae1 + 900p\n"
append measures "meas tran v_x1 find v(xdut.x1) at=\$&t_before\n"
append measures "meas tran v_x2 find v(xdut.x2) at=\$&t_before\n"
append measures "meas tran v_tail find v(xdut.tail) at=\$&t_before\n"
append measures "meas tran v_qb min v(xdut.qb) from=\$&t_sae1 to=\$&t_after\n"
append measures "echo nodes_v x1 \$&v_x1 x2 \$&v_x2 tail \$&v_tail qb_min \$&v_qb\n"
append measures .endc
set deck [string map [list "\n.endc" "\n$measures"] $deck]

set split $out/split
file mkdir $split
foreach {name text} [list run.sp $deck cells.spice $cells] {
    set channel [open $split/$name w]
    puts $channel $text
    close $channel
}
# A failed run shows as a missing split_fj line below
cd $split
catch {exec ngspice -b run.sp > run.log 2>@1}
set channel [open run.log]
set log [read $channel]
close $channel
set number {-?[0-9.]+(?:e[-+]?[0-9]+)?}
if {![regexp "nodes_v x1 ($number) x2 ($number) tail ($number) qb_min ($number)" \
          $log -> x1 x2 tail qb]} {
    error "no nodes_v line in $split/run.log"
}
puts [format "cycle 1 before SAE: x1 %.2f V, x2 %.2f V, tail %.2f V; lowest qb %.2f V" $x1 $x2 $tail $qb]
puts [format "%-6s %10s %8s %8s %8s %8s" cycle precharge latch output other total]
foreach cycle {1 2} {
    if {![regexp "split_fj $cycle precharge ($number) latch ($number) output ($number) other ($number)" \
              $log -> precharge latch output other]} {
        error "no split_fj line of cycle $cycle in $split/run.log"
    }
    puts [format "%-6s %10.1f %8.1f %8.1f %8.1f %8.1f" $cycle $precharge $latch $output $other \
              [expr {$precharge + $latch + $output + $other}]]
}
