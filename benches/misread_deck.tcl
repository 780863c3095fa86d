# ----------------------------------------------------------------------
# misread_deck.tcl    Writes the misread bench of the read-path slice
# ----------------------------------------------------------------------
# Usage: tclsh benches/misread_deck.tcl ?-reads? ?OUT?
#
# The bench runs a fixed schedule of write and read pairs on sa_column.
# Its waveforms are long PWL lists, one point pair per edge, so they are
# written from the schedule below rather than typed.  Every time in them
# is an expression of the deck's parameters and of the specification's
# (tpre, tsae, tedge, dvin), so the deck follows the specification.
# Run it again after a change here and commit benches/misread.sp with it.
# With -reads the write phase drives nothing and turns no word line on,
# so each read follows only the reads before it; that deck is a study
# and is written to OUT, never committed.

set here [file dirname [file normalize [info script]]]
set writes 1
set output [file join $here misread.sp]
foreach argument $argv {
    if {$argument eq "-reads"} {
        set writes 0
    } elseif {[string index $argument 0] eq "-"} {
        puts stderr "misread_deck: unknown option $argument"
        exit 2
    } else {
        set output [file normalize $argument]
    }
}

# Pairs: the column written, whether the write drives bl low (1) or blb
# low (0), and the column read.  The read always develops the opposite
# of the data just written, so a muxed pair or column line that keeps
# its write swing pulls the read the wrong way.  Pairs 0 to 3 and 6 to 9
# read the column just written, two pairs for each polarity and column.
# The first of each two reads the opposite of the last decision; the
# second writes the opposite of the decision that the amplifier holds
# through the write and reads that decision again, as a read of one
# cell, a write of another cell of the same column and a read of the
# first cell do in an array.  Pairs 12 to 15 read the other column right
# after the write, so the muxed pair is restored only through the newly
# selected column.
#
# A pair whose written column is "-" is a read alone, back to back with
# the read before it: no write phase, its precharge starts tsae after
# the last SAE rose, and it develops blb low where the second field is
# 1, as the read of a write pair does.  Each such read, on the column of
# the read before it, develops the opposite of that read's data.
set pairs {
    {0 1 0}
    {0 1 0}
    {0 0 0}
    {0 0 0}
    {- 1 0}
    {- 0 0}
    {1 1 1}
    {1 1 1}
    {1 0 1}
    {1 0 1}
    {- 1 1}
    {- 0 1}
    {0 1 1}
    {1 0 0}
    {0 0 1}
    {1 1 0}
}

# Phase starts within a pair, as parameter expressions
#   0                      precharge before the write, sel set to the
#                          write column
#   tprew                  write, word line of row (pair mod 4) on
#   tprew+twrite           precharge of the read, sel set to the read
#                          column; SAE of the last read falls
#   tprew+twrite+tpre      development on the array side
#   tprew+twrite+tpre+tdev SAE rises; the next pair starts thold later
#
# SAE also isolates the amplifier's inputs, so it stays high from a read
# through the next write and falls with pre_b at the start of the next
# read's precharge.  The amplifier then never sees the write swing on
# the muxed pair except while the precharge restores it, and it has
# tpre + tdev to reset.  The output is judged tsae after SAE rises.  A
# read alone takes tread, and its precharge starts tsae - thold into it.
set start(write,prew)  0
set start(write,write) {tprew}
set start(write,pre)   {tprew+twrite}
set start(write,dev)   {tprew+twrite+tpre}
set start(write,sae)   {tprew+twrite+tpre+tdev}
set start(read,pre)    {tsae-thold}
set start(read,dev)    {tsae-thold+tpre}
set start(read,sae)    {tsae-thold+tpre+tdev}

source [file join $here waves.tcl]

# Start of each pair, and the time of a phase within it
set begins [starts [lmap entry $pairs {expr {[lindex $entry 0] ne "-"}}] tpair tread]

proc kind {pair} {
    global pairs
    expr {[lindex $pairs $pair 0] eq "-" ? "read" : "write"}
}

proc at {pair phase {offset {}}} {
    global start begins
    set text "[lindex $begins $pair]+$start([kind $pair],$phase)"
    if {[string index $offset 0] eq "-"} {
        append text $offset
    } elseif {$offset ne ""} {
        append text +$offset
    }
    return "{$text}"
}

set count [llength $pairs]
set vdd {{vdd}}

# ----------------------------------------------------------------------
# Levels of each control, pair by pair
# ----------------------------------------------------------------------

set pre_b [list [list 0 $vdd]]
set sae   [list [list 0 0]]
set write [list [list 0 0]]
foreach name {sel0 sel1 sel_b0 sel_b1 dat datb wl0 wl1 wl2 wl3 en_bl0 en_blb0 en_bl1 en_blb1} {
    set levels($name) {}
}
set levels(sel0)   [list [list 0 0]]
set levels(sel1)   [list [list 0 0]]
set levels(sel_b0) [list [list 0 $vdd]]
set levels(sel_b1) [list [list 0 $vdd]]
set levels(dat)    [list [list 0 $vdd]]
set levels(datb)   [list [list 0 $vdd]]
foreach name {wl0 wl1 wl2 wl3 en_bl0 en_blb0 en_bl1 en_blb1} {
    set levels($name) [list [list 0 0]]
}

proc select {pair phase column} {
    global levels vdd
    set other [expr {1 - $column}]
    lappend levels(sel$column) [list [at $pair $phase] $vdd]
    lappend levels(sel_b$column) [list [at $pair $phase] 0]
    lappend levels(sel$other) [list [at $pair $phase] 0]
    lappend levels(sel_b$other) [list [at $pair $phase] $vdd]
}

set checks {}
set pair 0
set written_pairs 0
foreach entry $pairs {
    lassign $entry written bl_low read

    if {$written ne "-"} {
        set row [expr {$written_pairs % 4}]
        incr written_pairs

        # Precharge before the write
        lappend pre_b [list [at $pair prew] 0]
        if {$writes} {
            select $pair prew $written
        } else {
            select $pair prew $read
        }
        # Data set up in the middle of that precharge, with the driver off
        lappend levels(dat)  [list [at $pair prew {tprew/2}] [expr {$bl_low ? 0 : $vdd}]]
        lappend levels(datb) [list [at $pair prew {tprew/2}] [expr {$bl_low ? $vdd : 0}]]

        # Write through the mux, word line inside the driver's window
        lappend pre_b [list [at $pair write] $vdd]
        if {$writes} {
            lappend write [list [at $pair write] 1]
            lappend levels(wl$row) [list [at $pair write {twl}] $vdd]
            lappend levels(wl$row) [list [at $pair pre {-twl-tedge}] 0]
            lappend write [list [at $pair pre {-tedge}] 0]
        }
    }

    # Precharge and equalise for tpre, the read column selected; SAE of
    # the last read falls
    lappend pre_b [list [at $pair pre] 0]
    if {$pair > 0} {
        lappend sae [list [at $pair pre] 0]
    }
    select $pair pre $read
    lappend pre_b [list [at $pair dev {-tedge}] $vdd]

    # Development of the opposite data on the read column's array side
    set low [expr {$bl_low ? "blb$read" : "bl$read"}]
    lappend levels(en_$low) [list [at $pair dev] 1]
    lappend levels(en_$low) [list [at $pair sae] 0]

    # SAE rises; dout goes high when blb is the low line
    lappend sae [list [at $pair sae] $vdd]
    lappend checks [list $pair $written $read $bl_low]
    incr pair
}
lappend sae [list [at [expr {$count - 1}] sae {tsae}] 0]

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# The conditions file, relative to the deck
proc relative {from to} {
    set from [file split [file normalize $from]]
    set to [file split [file normalize $to]]
    while {[llength $from] && [lindex $from 0] eq [lindex $to 0]} {
        set from [lrange $from 1 end]
        set to [lrange $to 1 end]
    }
    set up [lrepeat [llength $from] ..]
    return [join [concat $up $to] /]
}
set conditions [relative [file dirname $output] [file join $here .. spec sense_amp.spec]]

set alone [llength [lsearch -all -index 0 $pairs -]]
set paired [expr {$count - $alone}]
if {$writes} {
    set title "Misread testbench of the two-column read-path slice"
    set schedule "$paired pairs of a write and a read, and $alone reads right after a read"
    set write_text "writes full-swing data through the mux,"
} else {
    set title "Misread study of the slice, reads only"
    set schedule "$count reads with the write driver off, $alone of them right after a read"
    set write_text "which is the read column here, drives nothing,"
}

set out [open $output w]
puts $out "* ----------------------------------------------------------------------
* [file tail $output]    $title
* ----------------------------------------------------------------------
* Generated by benches/misread_deck.tcl from its schedule; edit that
* script and run it again.
*
* $schedule.  Each pair precharges for tprew with
* the write column selected, $write_text
* precharges and equalises for tpre with the read column selected, then
* develops exactly dvin of the opposite data on the array side of that
* column with a current source that stops at dvin, and fires SAE.  SAE
* stays high through the next write and falls with pre_b at the start
* of the next read's precharge; each output is judged tsae after SAE
* rises, where half the supply decides a read.  A read right after a
* read has no write phase, so its precharge starts tsae after the last
* SAE rose.  The
* column lines are brought to cbl each on the array side, with the
* slice's own lines counted in; no capacitor is placed on mbl or mblb.

.param vdd=1.8
.include $conditions

* KLU factors the RC-extracted slice about three times faster than the
* default sparse solver, with the same figures
.option klu

* Phases of a pair.  The next pair's precharge starts thold after SAE
* rises, once the amplifier is isolated.
.param thold=0.2n
.param tprew=0.3n
.param twrite=0.8n
.param tdev=0.5n
.param tpair={tprew+twrite+tpre+tdev+thold}
.param tread={tsae+tpre+tdev}
.param twl=0.1n
.param tstart=0.2n
.param idev=50u
.param dstop=0.4m
.param dwidth=0.3m
"
puts -nonewline $out [slice_under_test]
puts $out "
* Development: a current out of the low line that stops as the pair
* reaches dvin on the array side.  The current falls over dwidth; its
* tail carries the pair about dstop further, so it lands on dvin
.func stop(d) {0.5 * (1 - tanh((d - dvin + dstop) / dwidth))}
bdev_bl0  bl0  0 i = idev * v(en_bl0)  * stop(v(blb0) - v(bl0))
bdev_blb0 blb0 0 i = idev * v(en_blb0) * stop(v(bl0) - v(blb0))
bdev_bl1  bl1  0 i = idev * v(en_bl1)  * stop(v(blb1) - v(bl1))
bdev_blb1 blb1 0 i = idev * v(en_blb1) * stop(v(bl1) - v(blb1))

* Write driver on the muxed pair, off outside the write phase
swr  mbl  dat  write 0 swdrv
swrb mblb datb write 0 swdrv
.model swdrv sw vt=0.5 vh=0.1 ron=50 roff=1e12
"
puts $out [wave vpre pre_b 0 $pre_b]
puts $out [wave vsae sae 0 $sae]
puts $out [wave vwrite write 0 $write]
foreach name {sel0 sel1 sel_b0 sel_b1 dat datb wl0 wl1 wl2 wl3 en_bl0 en_blb0 en_bl1 en_blb1} {
    puts $out [wave v$name $name 0 $levels($name)]
}
puts $out "
* Pair timing read back by the control block, one volt a second
vtpair t_pair 0 {tpair}
vtread t_read 0 {tread}
vtprew t_prew 0 {tprew}
vtsae t_sae 0 {tsae}
vthold t_hold 0 {thold}
vtedge t_edge 0 {tedge}
vtstart t_start 0 {tstart}
vdvin  d_vin  0 {dvin}
vcbl   c_bl   0 {cbl}
vtstop t_stop 0 [at [expr {$count - 1}] sae {tsae+tedge+0.1n}]
"
puts $out [line_loads]
puts $out "
* The schedule
tran 20p \$tstop
let vs = v(vamp)\[0\]
let tpair = v(t_pair)\[0\]
let tread = v(t_read)\[0\]
let tprew = v(t_prew)\[0\]
let tsae = v(t_sae)\[0\]
let thold = v(t_hold)\[0\]
let tedge = v(t_edge)\[0\]
let tstart = v(t_start)\[0\]
let out_diff = v(dout) - v(doutb)
let amp_diff = v(mbl) - v(mblb)
let misreads = 0
let margin = 1e6
"
# Per read: the outputs tsae after SAE rises, and the differential at
# the amplifier and on the read column's array side as SAE starts to
# rise.  sign is +1 where dout must win (blb developed low).
foreach check $checks {
    lassign $check pair written read bl_low
    set sign [expr {$bl_low ? 1 : -1}]
    if {$written eq "-"} {
        puts $out "* Read $pair: column $read right after a read of it"
    } else {
        puts $out "* Read $pair: column $read after a write of column $written"
    }
    set rise "[lindex $begins [expr {$pair + 1}]]-thold"
    puts $out "let col_diff = v(bl$read) - v(blb$read)"
    puts $out "let t_out = $rise + tsae - 20p"
    puts $out "let t_sae = $rise"
    puts $out "meas tran out_$pair find out_diff at=\$&t_out"
    puts $out "meas tran amp_$pair find amp_diff at=\$&t_sae"
    puts $out "meas tran col_$pair find col_diff at=\$&t_sae"
    puts $out "if $sign * out_$pair < 0.5 * vs"
    puts $out "  let misreads = misreads + 1"
    puts $out "end"
    puts $out "let read_margin = $sign * amp_$pair * 1000"
    puts $out "let read_dvin = $sign * col_$pair * 1000"
    puts $out "if read_margin < margin"
    puts $out "  let margin = read_margin"
    puts $out "end"
    puts $out "echo read_margin_mv = \$&read_margin"
    puts $out "echo dvin_mv = \$&read_dvin"
}
puts $out "echo misreads = \$&misreads
echo margin_mv = \$&margin
.endc
.end"
close $out
