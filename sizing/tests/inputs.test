# ----------------------------------------------------------------------
# inputs.test    Tests of the specification, limits and wiring readers
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
configure -verbose {pass error}

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source $root/sizing/lib/toml.tcl
source $root/sizing/lib/inputs.tcl

proc case {name} {
    return sizing/tests/cases/inputs_$name
}

proc near {value target {tolerance 1e-9}} {
    expr {abs($value - $target) <= $tolerance * max(1e-30, abs($target))}
}

# Each name that misses its value, as {name got wanted}
proc misses {values wanted} {
    set found {}
    dict for {name target} $wanted {
        if {![dict exists $values $name]} {
            lappend found [list $name absent $target]
        } elseif {![near [dict get $values $name] $target]} {
            lappend found [list $name [dict get $values $name] $target]
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------

test inputs-params-forms "scale factors, several to a line, continuation and expressions" -body {
    set values [inputs::params [case params.spec]]
    list [dict keys $values] [misses $values {
        cf 2e-15  cp 3e-12  cn 4e-9  cu 5e-6  cm 6e-3
        ck 7e3  cmeg 8e6  cg 9e9
        plain 0.1  negative -40  exponent 2.5e-3
        first 1.5e-9  second 250e-12
        ratio 6  edge 312.5e-12  sum 3e-15  power 40e-6  quoted 14e3
    }]
} -result {{cf cp cn cu cm ck cmeg cg plain negative exponent first second ratio edge sum power quoted} {}}

test inputs-params-project "the bench conditions of spec/sense_amp.spec in SI units" -body {
    set values [inputs::params spec/sense_amp.spec]
    list [dict size $values] [misses $values {
        cbl 100e-15  cload 5e-15  dvin 0.1
        sae_rise 50e-12  tedge 62.5e-12
        tcyc 2.6e-9  tpre 1.5e-9  tsae 1e-9
        tdev0 0.8e-9  tdev1 1.2e-9  trel 1.4e-9
    }]
} -result {11 {}}

test inputs-params-missing "a missing file is an error naming the file" -body {
    inputs::params [case absent.spec]
} -returnCodes error -match glob -result {sizing/tests/cases/inputs_absent.spec: cannot read (*no such file*)}

test inputs-params-unknown "an expression over an unset name is an error naming the line" -body {
    inputs::params [case params_unknown.spec]
} -returnCodes error -result {sizing/tests/cases/inputs_params_unknown.spec:7: parameter tedge: unknown name sae_fall in {sae_fall/0.8}}

test inputs-params-later "an expression over a later parameter is an error naming the line" -body {
    inputs::params [case params_later.spec]
} -returnCodes error -result {sizing/tests/cases/inputs_params_later.spec:5: parameter tedge: unknown name sae_rise in {sae_rise/0.8}}

test inputs-params-garbled "a value with a stray letter is an error naming the line" -body {
    inputs::params [case params_garbled.spec]
} -returnCodes error -result {sizing/tests/cases/inputs_params_garbled.spec:6: parameter cload: "5x" is not a number}

test inputs-params-garbled-expression "an expression cut short is an error naming the line" -body {
    inputs::params [case params_garbled_expression.spec]
} -returnCodes error -match glob -result {sizing/tests/cases/inputs_params_garbled_expression.spec:6: parameter tedge: cannot evaluate {sae_rise/} *}

test inputs-params-not-param "a line other than .param is an error naming the line" -body {
    inputs::params [case params_not_param.spec]
} -returnCodes error -result {sizing/tests/cases/inputs_params_not_param.spec:6: not a .param line: .include other.spec}

test inputs-params-twice "a parameter set twice is an error naming the second line" -body {
    inputs::params [case params_twice.spec]
} -returnCodes error -result {sizing/tests/cases/inputs_params_twice.spec:6: parameter cload is set twice}

# ----------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------

test inputs-limits-project "the locked limits file gives the three corners and the binding rows" -body {
    set limits [inputs::limits signoff/sense_amp.limits.toml]
    set rows [dict get $limits rows]
    list [dict get $limits corners] \
        [lmap name {offset_sigma delay_tt delay_ss energy_tt kickback} {dict exists $rows $name}] \
        [dict get $rows offset_sigma] \
        [dict get $rows delay_ss max] [dict get $rows energy_tt unit] \
        [dict get $rows kickback figure] [dict exists $rows kickback corners] \
        [dict get $rows misread_low_vdd at] [dict size $rows]
} -result {{tt {process tt vdd 1.8 temp 27} ss_hot {process ss vdd 1.5 temp 125} ff_cold {process ff vdd 1.5 temp -40}} {1 1 1 1 1} {about {Input offset, one sigma, 40 mismatch samples} figure offset.offset_mv statistic sigma samples 40 corners tt max 12 unit mV} 800 fJ kickback.kickback_mv 0 {vdd {1.2 1.35}} 12}

test inputs-limits-keys "every key a row gives is returned, less its name" -body {
    set rows [dict get [inputs::limits [case limits_small.toml]] rows]
    list [dict keys $rows] [dict get $rows offset_sigma] [dict get $rows offset_low_vdd]
} -result {{offset_sigma offset_low_vdd} {about {Input offset, one sigma} figure offset.offset_mv statistic sigma samples 40 corners tt min 0 max 12 unit mV} {about {Offset at 1.2 V} figure offset.offset_mv corners {ss_hot tt} at {vdd 1.2} stretch true}}

test inputs-limits-missing "a missing file is an error naming the file" -body {
    inputs::limits [case absent.toml]
} -returnCodes error -match glob -result {sizing/tests/cases/inputs_absent.toml: cannot read (*no such file*)}

test inputs-limits-garbled "a row cut off in its array is an error naming the file and line" -body {
    inputs::limits [case limits_garbled.toml]
} -returnCodes error -result {sizing/tests/cases/inputs_limits_garbled.toml:8: unterminated array, stopped at line 9: max     = 300}

test inputs-limits-no-name "a row without a name is refused" -body {
    inputs::limits [case limits_no_name.toml]
} -returnCodes error -result {sizing/tests/cases/inputs_limits_no_name.toml: row 2 has no name}

test inputs-limits-no-figure "a row without a figure is refused" -body {
    inputs::limits [case limits_no_figure.toml]
} -returnCodes error -result {sizing/tests/cases/inputs_limits_no_figure.toml: row delay_ss has no figure}

test inputs-limits-unknown-corner "a row naming an unknown corner is refused" -body {
    inputs::limits [case limits_unknown_corner.toml]
} -returnCodes error -result {sizing/tests/cases/inputs_limits_unknown_corner.toml: row misread_ss names the unknown corner ss_cold}

test inputs-limits-bound "a bound in words is refused" -body {
    inputs::limits [case limits_bound.toml]
} -returnCodes error -result {sizing/tests/cases/inputs_limits_bound.toml: row kickback has a non-numeric max "fifty"}

test inputs-limits-corner-vdd "a corner supply in words is refused" -body {
    inputs::limits [case limits_corner_vdd.toml]
} -returnCodes error -result {sizing/tests/cases/inputs_limits_corner_vdd.toml: corner tt has a non-numeric vdd "nominal"}

# ----------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------

# Totals worked out by hand in the header of the case
test inputs-wiring-hand "totals of a small netlist match the hand sums" -body {
    set wiring [inputs::wiring [case wiring.spice] INV]
    set found {}
    dict for {net wanted} {
        in   {2.75 2760.5}
        out  {2.95 500}
        vdd  {0.5  0}
        vss  {3.2  0}
    } {
        lassign $wanted cap res
        lappend found $net [near [dict get $wiring $net cap_ff] $cap] \
            [near [dict get $wiring $net res_ohm] $res]
    }
    list [lsort [dict keys $wiring]] $found
} -result {{in out vdd vss} {in 1 1 out 1 1 vdd 1 1 vss 1 1}}

# The fixture is parsed here with no continuation lines, so a plain sum
# over its capacitor and resistor lines is an independent total.
test inputs-wiring-fixture "nets of the first RC extraction match a plain sum" -body {
    set fixture tests/fixtures/sa_latch_first_rc.spice
    set wiring [inputs::wiring $fixture sa_latch]
    set channel [open $fixture]
    set lines [split [read $channel] \n]
    close $channel
    set found {}
    foreach net {q qb x1 dout tail} {
        set cap 0.0
        set res 0.0
        foreach line $lines {
            if {![regexp {^([CcRr])\S*\s+(\S+)\s+(\S+)\s+(\S+)$} $line -> kind one two value]} {
                continue
            }
            regsub {__.*} $one "" one
            regsub {__.*} $two "" two
            if {[string toupper $kind] eq "C" && ($one eq $net || $two eq $net)} {
                set cap [expr {$cap + $value * 1e15}]
            }
            if {[string toupper $kind] eq "R" && $one eq $net && $two eq $net} {
                set res [expr {$res + $value}]
            }
        }
        lappend found $net [expr {$cap > 0 && $res > 0}] \
            [near [dict get $wiring $net cap_ff] $cap] [near [dict get $wiring $net res_ohm] $res]
    }
    set found
} -result {q 1 1 1 qb 1 1 1 x1 1 1 1 dout 1 1 1 tail 1 1 1}

test inputs-wiring-missing "a missing file is an error naming the file" -body {
    inputs::wiring [case absent.spice] inv
} -returnCodes error -match glob -result {sizing/tests/cases/inputs_absent.spice: cannot read (*no such file*)}

test inputs-wiring-no-subckt "a missing subcircuit is an error naming the file" -body {
    inputs::wiring [case wiring.spice] sa_latch
} -returnCodes error -result {sizing/tests/cases/inputs_wiring.spice: no subcircuit sa_latch}

test inputs-wiring-garbled "a capacitor value with a stray letter is an error naming the line" -body {
    inputs::wiring [case wiring_garbled.spice] inv
} -returnCodes error -result {sizing/tests/cases/inputs_wiring_garbled.spice:8: C1 value "2.2x" is not a number}

test inputs-wiring-fields "a resistor with its value dropped is an error naming the line" -body {
    inputs::wiring [case wiring_fields.spice] inv
} -returnCodes error -result {sizing/tests/cases/inputs_wiring_fields.spice:6: R0 has 3 fields, not a name, two nodes and a value}

test inputs-wiring-no-ends "a subcircuit never closed is an error naming its line" -body {
    inputs::wiring [case wiring_no_ends.spice] inv
} -returnCodes error -result {sizing/tests/cases/inputs_wiring_no_ends.spice:3: subcircuit inv has no .ends}

test inputs-wiring-plain "a netlist without parasitics is refused" -body {
    inputs::wiring [case wiring_plain.spice] inv
} -returnCodes error -result {sizing/tests/cases/inputs_wiring_plain.spice: subcircuit inv holds 0 capacitors and 0 resistors, so it is not an RC-extracted netlist}

cleanupTests
