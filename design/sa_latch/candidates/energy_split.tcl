#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# energy_split.tcl    Sense energy split by PMOS supply group
# ----------------------------------------------------------------------
# Run from the project root after make netlist gds.  Runs the sense bench
# once at tt on the extracted layout through signoff, then reruns its
# deck with the precharge, latch and output PMOS sources each on their
# own supply, and prints the energy of cycles 1 and 2 drawn from each
# and the levels of the inner nodes in cycle 1.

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

# PMOS groups by gate and source
proc group {line} {
    lassign $line name drain gate source body model
    if {![string match *pfet* $model] || "vdd" ni [list $drain $source]} {
        return ""
    }
    if {$gate eq "sae"} {
        return vpre
    }
    if {$gate in {q qb} && ("dout" in [list $drain $source] || "doutb" in [list $drain $source])} {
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
set found {}
set lines {}
foreach line [split $cells \n] {
    set supply [group $line]
    if {$supply ne ""} {
        set words [split $line]
        foreach index {1 3} {
            if {[lindex $words $index] eq "vdd"} {
                lset words $index $supply
            }
        }
        set line [join $words]
        dict incr found $supply
    }
    lappend lines $line
}
if {[dict size $found] != 3} {
    error "PMOS groups found: $found"
}
set header ".subckt sa_latch bl blb sae dout doutb vdd vss"
if {[string first $header $cells] < 0} {
    error "no '$header' in $folder/cells.spice"
}
set cells [string map [list $header "$header vpre vlat vout"] [join $lines \n]]

# Deck with split supplies
set channel [open $folder/run.sp]
set deck [read $channel]
close $channel
set instance "xdut bl blb sae dout doutb vamp 0 sa_latch"
set supplies "xdut bl blb sae dout doutb vamp 0 vpre vlat vout sa_latch
vpre vpre 0 {vdd}
vlat vlat 0 {vdd}
vout vout 0 {vdd}"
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
    foreach supply {vpre vlat vout vamp} {
        append measures "meas tran q_${supply}_$cycle integ i($supply) from=$start to=$stop\n"
        append measures "let e_${supply}_$cycle = -q_${supply}_$cycle * vs * 1e15\n"
    }
    append measures "echo split_fj $cycle precharge \$&e_vpre_$cycle latch \$&e_vlat_$cycle"
    append measures " output \$&e_vout_$cycle other \$&e_vamp_$cycle\n"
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
if {[string first $instance $deck] < 0} {
    error "no '$instance' in $folder/run.sp"
}
set deck [string map [list $instance $supplies] $deck]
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
