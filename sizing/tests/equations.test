# ----------------------------------------------------------------------
# equations.test    Hand equations of the sense amplifier
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
source $root/sizing/lib/equations.tcl

proc near {value target {tolerance 1e-9}} {
    expr {abs($value - $target) <= $tolerance * max(1.0, abs($target))}
}

# ----------------------------------------------------------------------
# Bitline
# ----------------------------------------------------------------------

test eq-swing "10 fC on 100 fF is 100 mV" -body {
    near [eq::bitline_swing 10e-15 100e-15] 0.1
} -result 1

test eq-development "100 fF developing 100 mV at 20 uA takes 500 ps" -body {
    near [eq::development_time 100e-15 0.1 20e-6] 500e-12
} -result 1

test eq-voltage-sense "a voltage sense on a line with no driver resistance takes RC/2" -body {
    near [eq::voltage_sense_delay 1000.0 100e-15 0.0] 50e-12
} -result 1

test eq-voltage-sense-driver "the driver resistance adds R_B C_T" -body {
    near [eq::voltage_sense_delay 1000.0 100e-15 500.0] [expr {50e-12 + 500.0 * 100e-15}]
} -result 1

test eq-current-sense "a current sense with no driver resistance takes RC/6" -body {
    near [eq::current_sense_delay 1000.0 100e-15 0.0] [expr {1000.0 * 100e-15 / 6.0}]
} -result 1

test eq-current-faster "the current sense is faster than the voltage sense on one line" -body {
    expr {[eq::current_sense_delay 2000.0 200e-15 300.0] < [eq::voltage_sense_delay 2000.0 200e-15 300.0]}
} -result 1

test eq-bitline-zero "a bitline of no capacitance is refused" -body {
    eq::bitline_swing 10e-15 0
} -returnCodes error -result {C_BL = 0 is not a positive number}

test eq-garbled "a garbled value is refused" -body {
    eq::development_time 100f 0.1 20e-6
} -returnCodes error -result {C_BL = 100f is not a positive number}

# ----------------------------------------------------------------------
# Devices and latch
# ----------------------------------------------------------------------

test eq-square-law "Id = k'/2 W/L Vov^2" -body {
    near [eq::saturation_current 300e-6 1.0 0.5 0.3] [expr {150e-6 * 2.0 * 0.09}]
} -result 1

test eq-off "a device under threshold carries no current" -body {
    eq::saturation_current 300e-6 1.0 0.5 -0.01
} -result 0.0

test eq-gm "gm = 2 Id / Vov on the square law" -body {
    set current [eq::saturation_current 300e-6 1.0 0.5 0.3]
    near [eq::transconductance 300e-6 1.0 0.5 $current] [expr {2.0 * $current / 0.3}]
} -result 1

test eq-integration "10 fF pulled 0.5 V by 50 uA takes 100 ps" -body {
    near [eq::integration 10e-15 0.5 50e-6] 100e-12
} -result 1

test eq-regeneration "regeneration by a factor e takes one time constant" -body {
    near [eq::regeneration 10e-15 1e-3 [expr {0.9 * exp(1.0)}] 0.9] 10e-12
} -result 1

test eq-regeneration-done "a start just past the swing needs no regeneration" -body {
    eq::regeneration 10e-15 1e-3 0.9 0.9001
} -result 0.0

test eq-regeneration-near "a start just under the swing needs a little" -body {
    expr {[eq::regeneration 10e-15 1e-3 0.9 0.8999] > 0}
} -result 1

# ----------------------------------------------------------------------
# Offset, energy, kickback
# ----------------------------------------------------------------------

test eq-offset-one "one pair gives A_VT / sqrt(W L)" -body {
    near [eq::offset {{1.0 5e-3 1.0 0.25}}] 10e-3
} -result 1

test eq-offset-sum "pairs add in squares, in either order" -body {
    set one [eq::offset {{1.0 3e-3 1.0 1.0} {2.0 2e-3 1.0 1.0}}]
    set two [eq::offset {{2.0 2e-3 1.0 1.0} {1.0 3e-3 1.0 1.0}}]
    list [near $one 5e-3] [near $two 5e-3]
} -result {1 1}

test eq-offset-empty "an offset of no pair is refused" -body {
    eq::offset {}
} -returnCodes error -result {offset: no pair is given}

test eq-offset-garbled "a term without its length is refused" -body {
    eq::offset {{1.0 5e-3 1.0}}
} -returnCodes error -result {offset: term "1.0 5e-3 1.0" is not {k avt width length}}

test eq-energy "C V dV summed over the nodes" -body {
    near [eq::energy 1.8 {{10e-15 1.8} {5e-15 0.9}}] [expr {10e-15 * 1.8 * 1.8 + 5e-15 * 1.8 * 0.9}]
} -result 1

test eq-kickback-channel "the channel charge of a 4/0.5 pair on 100 fF droops the line by over 150 mV" -body {
    # C_ox about 8.3 fF/um2 and C_ov about 0.25 fF/um, V_tn about 0.45 V
    set drop [eq::kickback 8.3e-15 4.0 0.5 1.8 0.45 0.25e-15 1.35 0.0 100e-15 17e-15]
    expr {$drop >= 0.150}
} -result 1

test eq-kickback-off "a pair below threshold leaves only its overlap charge" -body {
    near [eq::kickback 8.3e-15 4.0 0.5 0.3 0.45 0.25e-15 1.0 0.0 100e-15 0.0] \
        [expr {0.25e-15 * 4.0 / 100e-15}]
} -result 1

cleanupTests
