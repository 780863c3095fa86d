# ----------------------------------------------------------------------
# search.test    Targets, search, sizes files and wiring snapshots
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source sizing/lib/equations.tcl
source sizing/lib/size.tcl
source sizing/lib/wiring.tcl

set cases sizing/tests/cases
set scratch build/tests/sizing
file mkdir $scratch

# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------

test search-judge-met "a figure just under its target is met" -body {
    lassign [size::judge {delay_tt 299.9} {delay_tt 300.0}] worst missed
    list [format %.4f $worst] $missed
} -result {0.9997 {}}

test search-judge-missed "a figure just over its target is missed" -body {
    lindex [size::judge {delay_tt 300.1} {delay_tt 300.0}] 1
} -result delay_tt

test search-judge-worst "the worst ratio is found with the rows in either order" -body {
    set one [lindex [size::judge {delay_tt 330 energy_tt 90} {delay_tt 300 energy_tt 100}] 0]
    set two [lindex [size::judge {energy_tt 90 delay_tt 330} {energy_tt 100 delay_tt 300}] 0]
    list [format %.2f $one] [format %.2f $two]
} -result {1.10 1.10}

test search-targets "targets keep a margin, and the offset target is 10 mV" -body {
    set size::limits [dict create rows [dict create offset_sigma {max 12} delay_tt {max 300} \
        delay_ss {max 800} energy_tt {max 100} kickback {max 50}] corners {}]
    set targets [size::targets]
    list [format %.3f [dict get $targets offset_sigma]] [dict get $targets delay_tt] [dict get $targets kickback]
} -result {10.000 285.0 47.5}

test search-no-limit "a binding row without a maximum is refused" -body {
    set size::limits [dict create rows [dict create offset_sigma {max 12}] corners {}]
    size::targets
} -returnCodes error -result {the limits give no maximum for row delay_tt}

# ----------------------------------------------------------------------
# Search, on stand-in figures
# ----------------------------------------------------------------------

# Three points and their figures: a is met at 90 fJ, b is met at 80 fJ,
# c misses delay
proc stand_in {order} {
    set figures [dict create \
        a {offset_sigma 9 delay_tt 250 delay_ss 600 energy_tt 90 kickback 10} \
        b {offset_sigma 9 delay_tt 260 delay_ss 600 energy_tt 80 kickback 10} \
        c {offset_sigma 9 delay_tt 400 delay_ss 600 energy_tt 50 kickback 10}]
    proc ::size::points {} [list return [lmap name $order {dict create name $name}]]
    proc ::size::figures {topology sizes {wiring 1}} "dict get [list $figures] \[dict get \$sizes name\]"
}

set targets {offset_sigma 10 delay_tt 285 delay_ss 760 energy_tt 95 kickback 47.5}

test search-least-energy "the least energy of the points met wins, in either order" -body {
    stand_in {a b c}
    set one [dict get [size::search isolated $targets] sizes name]
    stand_in {c b a}
    set two [dict get [size::search isolated $targets] sizes name]
    list $one $two
} -result {b b}

test search-best-missed "with no point met, the least worst ratio wins, in either order" -body {
    stand_in {c}
    set one [size::search isolated [dict replace $targets energy_tt 40]]
    list [dict get $one sizes name] [dict get $one missed]
} -result {c {delay_tt energy_tt}}

test search-best-missed-order "of two missed points the nearer wins in either order" -body {
    set tight [dict replace $targets energy_tt 70]
    stand_in {a b}
    set one [dict get [size::search isolated $tight] sizes name]
    stand_in {b a}
    set two [dict get [size::search isolated $tight] sizes name]
    list $one $two
} -result {b b}

# ----------------------------------------------------------------------
# Offset pass chance
# ----------------------------------------------------------------------

test search-gamma "P(1, x) = 1 - exp(-x)" -body {
    list [format %.9f [size::gamma_p 1.0 0.5]] [format %.9f [size::gamma_p 1.0 5.0]]
} -result [list [format %.9f [expr {1 - exp(-0.5)}]] [format %.9f [expr {1 - exp(-5.0)}]]]

test search-gamma-half "P(1/2, x) = erf(sqrt x), 0.8427 at x = 1" -body {
    format %.4f [size::gamma_p 0.5 1.0]
} -result 0.8427

test search-pass-at-limit "a sigma at the limit passes 40 samples a little over half the time" -body {
    set chance [size::pass_chance 12.0 12.0]
    expr {$chance > 0.5 && $chance < 0.56}
} -result 1

test search-pass-margin "a sigma of 10 mV passes 12 mV on 40 samples nearly always" -body {
    set chance [size::pass_chance 10.0 12.0]
    expr {$chance > 0.95 && $chance < 0.98}
} -result 1

test search-pass-order "a larger sigma passes less often" -body {
    expr {[size::pass_chance 11.0 12.0] > [size::pass_chance 13.0 12.0]}
} -result 1

# ----------------------------------------------------------------------
# Sizes files
# ----------------------------------------------------------------------

test search-sizes-read "the committed sizes file reads whole" -body {
    lassign [size::read_sizes design/sa_latch/sa_latch.sizes.tcl] topology sizes
    list $topology [dict size $sizes]
} -result {isolated 15}

test search-sizes-missing "a missing sizes file is refused" -body {
    size::read_sizes $cases/size_absent.tcl
} -returnCodes error -result {no sizes file sizing/tests/cases/size_absent.tcl}

test search-sizes-garbled "a garbled size is refused with the file named" -body {
    size::read_sizes $cases/size_garbled.tcl
} -returnCodes error -result {sizing/tests/cases/size_garbled.tcl: w_input = "2.0x" is not a positive number}

test search-sizes-unset "a size that is not set is refused" -body {
    size::read_sizes $cases/size_unset.tcl
} -returnCodes error -result {sizing/tests/cases/size_unset.tcl: l_tail is not set}

test search-sizes-round-trip "a written sizes file reads back the same sizes" -body {
    lassign [size::read_sizes design/sa_latch/sa_latch.sizes.tcl] topology sizes
    size::write_sizes $scratch/round.tcl $topology $sizes {"test"}
    lassign [size::read_sizes $scratch/round.tcl] again_topology again
    set same 1
    dict for {name value} $sizes {
        if {[dict get $again $name] != $value} {
            set same 0
        }
    }
    list $again_topology $same
} -result {isolated 1}

# ----------------------------------------------------------------------
# Wiring snapshots
# ----------------------------------------------------------------------

test search-wiring-committed "the committed snapshot loads" -body {
    wiring::load char/wiring.tcl
    expr {[wiring::cap q] > 0 && [wiring::height] > 0}
} -result 1

test search-wiring-missing "a missing snapshot is refused" -body {
    wiring::load $cases/size_wiring_absent.tcl
} -returnCodes error -result {no wiring snapshot sizing/tests/cases/size_wiring_absent.tcl}

test search-wiring-net "a snapshot without a net is refused" -body {
    wiring::load $cases/size_wiring_no_tail.tcl
} -returnCodes error -result {sizing/tests/cases/size_wiring_no_tail.tcl gives no cap_ff of net tail}

test search-wiring-garbled "a snapshot that does not source is refused" -body {
    list [catch {wiring::load $cases/size_wiring_garbled.tcl} message] \
        [string match {sizing/tests/cases/size_wiring_garbled.tcl: *} $message]
} -result {1 1}

test search-wiring-scale "wiring scales with the stack of gate lengths" -body {
    wiring::load char/wiring.tcl
    set drawn [wiring::drawn]
    set same [expr {abs([size::wire q $drawn] - [wiring::cap q]) < 1e-9}]
    set longer [dict replace $drawn l_input [expr {[dict get $drawn l_input] + 0.1}]]
    set grows [expr {[size::wire q $longer] > [wiring::cap q]}]
    list $same $grows
} -result {1 1}

cleanupTests
