# ----------------------------------------------------------------------
# size.test    Hand model of the amplifier against its runs
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
foreach library [lsort [glob sizing/lib/*.tcl]] {
    source $library
}

set scratch build/tests/sizing
file mkdir $scratch
set cases sizing/tests/cases

kit::load char
wiring::load char/wiring.tcl
set size::spec [inputs::params spec/sense_amp.spec]
set size::limits [inputs::limits signoff/sense_amp.limits.toml]
lassign [size::read_sizes $cases/size_drawn.tcl] topology drawn

proc within {hand run factor} {
    set ratio [expr {double($run) / $hand}]
    expr {$ratio <= $factor && $ratio >= 1.0 / $factor}
}

# ----------------------------------------------------------------------
# Kickback
# ----------------------------------------------------------------------

test size-kickback-channel "a 4/0.5 input pair on a 100 fF line at 1.8 V kicks it by at least 150 mV" -body {
    set n [kit::device tt nfet_01v8 0.5]
    set drop [eq::kickback [dict get $n cox] 4.0 0.5 1.8 [dict get $n vth] [dict get $n cov] \
        [size::follower 1.8 [dict get $n vth]] [size::follower 1.8 [dict get $n vth]] \
        100e-15 [size::gate tt nfet_01v8 4.0 0.5]]
    expr {$drop >= 0.150}
} -result 1

test size-kickback-isolated "the isolated inputs keep the kickback of the drawn block under 50 mV" -body {
    expr {[dict get [size::evaluate isolated $drawn tt 1.8] kickback_mv] < 50.0}
} -result 1

# ----------------------------------------------------------------------
# Hand figures of the drawn block against its runs
# ----------------------------------------------------------------------
# Runs at the sizes of sizing/tests/cases/size_drawn.tcl, on the layout
# at the slice pitch:
#   schematic, tt: signoff sim signoff/sense_amp.toml sense --corner tt
#     --schematic gives 215.5 / 216.0 ps; offset --samples 40 gives
#     8.12 mV
#   schematic, ss_hot: 366.9 / 368.3 ps
#   RC-extracted, signoff run: 389.4 ps at tt, 773.7 ps at ss_hot,
#     16.63 mV
#   schematic of point short (sizing/tests/cases/size_short.tcl), tt:
#     179.4 / 179.6 ps and 14.86 mV

test size-delay-schematic "without wiring the hand delay lies within 1.5 of the schematic at tt" -body {
    within [dict get [size::evaluate isolated $drawn tt 1.8 -wiring 0] delay_ps] 216.0 1.5
} -result 1

test size-delay-schematic-ss "without wiring the hand delay lies within 1.5 of the schematic at ss_hot" -body {
    within [dict get [size::evaluate isolated $drawn ss_hot 1.5 -wiring 0] delay_ps] 368.3 1.5
} -result 1

test size-delay-extracted "with wiring the hand delay lies within 1.5 of the RC-extracted block at tt" -body {
    within [dict get [size::evaluate isolated $drawn tt 1.8] delay_ps] 389.4 1.5
} -result 1

test size-delay-extracted-ss "with wiring the hand delay lies within 1.5 of the RC-extracted block at ss_hot" -body {
    within [dict get [size::evaluate isolated $drawn ss_hot 1.5] delay_ps] 773.7 1.5
} -result 1

test size-delay-wiring-counts "the wiring lengthens the hand delay" -body {
    expr {[dict get [size::evaluate isolated $drawn tt 1.8] delay_ps]
        > [dict get [size::evaluate isolated $drawn tt 1.8 -wiring 0] delay_ps]}
} -result 1

test size-offset-drawn "the hand offset lies within 1.5 of the schematic at the drawn sizes" -body {
    within [dict get [size::evaluate isolated $drawn tt 1.8 -wiring 0] offset_mv] 8.12 1.5
} -result 1

test size-offset-short "the hand offset lies within 1.5 of the schematic at point short" -body {
    lassign [size::read_sizes $cases/size_short.tcl] - short
    within [dict get [size::evaluate isolated $short tt 1.8 -wiring 0] offset_mv] 14.86 1.5
} -result 1

test size-offset-extracted "with wiring the hand offset lies within 1.5 of the RC-extracted block" -body {
    within [dict get [size::evaluate isolated $drawn tt 1.8] offset_mv] 16.63 1.5
} -result 1

test size-quarter-tail "a quarter tail slows the hand ss_hot delay" -body {
    expr {[dict get [size::evaluate isolated $drawn ss_hot 1.5 -tail 1] delay_ps]
        > [dict get [size::evaluate isolated $drawn ss_hot 1.5] delay_ps]}
} -result 1

test size-no-current "a supply under the thresholds is refused, not read as zero delay" -body {
    size::evaluate isolated $drawn tt 0.5
} -returnCodes error -result {no current flows at tt and 0.5 V}

# ----------------------------------------------------------------------
# Unmet search
# ----------------------------------------------------------------------

# A small grid keeps the searches of these cases short
set size::grid [dict create w_input {2.0 2.2} l_input {0.5} w_latch_n {0.96 1.1} \
    l_latch_n {0.35} w_latch_p {0.42} l_latch_p {0.3} w_tail {0.42}]

proc run_size {limits name} {
    file copy -force $::cases/size_drawn.tcl $::scratch/$name.sizes.tcl
    file delete -force $::scratch/$name.best.tcl
    set code [size::main [list spec/sense_amp.spec -limits $limits \
        -sizes $::scratch/$name.sizes.tcl -best $::scratch/$name.best.tcl \
        -hand $::scratch/$name.hand.tcl]]
    set channel [open $::scratch/$name.sizes.tcl]
    set sizes [read $channel]
    close $channel
    set channel [open $::cases/size_drawn.tcl]
    set before [read $channel]
    close $channel
    set best ""
    if {[file exists $::scratch/$name.best.tcl]} {
        set channel [open $::scratch/$name.best.tcl]
        set best [read $channel]
        close $channel
    }
    list $code [expr {$sizes eq $before}] $best
}

test size-energy-under "an energy limit just under the least reachable energy exits 1, keeps the sizes file and writes the best point with its missed row" -body {
    lassign [run_size $cases/size_limits_energy_under.toml under] code unchanged best
    list $code $unchanged [regexp {#   energy_tt [0-9.]+ against [0-9.]+} $best]
} -output * -match glob -result {1 1 1}

test size-energy-over "an energy limit just over the least reachable energy writes the sizes file" -body {
    lassign [run_size $cases/size_limits_energy_over.toml over] code unchanged best
    list $code $unchanged $best
} -output * -match glob -result {0 0 {}}

test size-missing-spec "a missing specification stops the tool" -body {
    size::main [list $cases/size_absent.spec -sizes $scratch/absent.sizes.tcl]
} -errorOutput * -match glob -result 2

cleanupTests
