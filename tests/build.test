# ----------------------------------------------------------------------
# build.test    Tests of the guarded build inputs
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] lib.tcl]
namespace import ::tcltest::*
configure -verbose {pass error}

set sizes   design/sa_latch/sa_latch.sizes.tcl
set netlist build/netlist/sa_latch.spice
set gds     build/gds/sa_latch.gds

# A copy of the project's sources, built once from its committed sizes.
# Returns the copy's folder.
proc built_copy {name} {
    set copy $::root/build/tests/build/$name
    file delete -force $copy
    file mkdir $copy
    exec rsync -a --exclude /build --exclude /.git $::root/ $copy/
    exec make -C $copy netlist gds 2>@1
    return $copy
}

# Run make in a copy and return {exit_status output}
proc make_in {copy args} {
    if {[catch {exec make -C $copy {*}$args 2>@1} text options]} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return -options $options $text
        }
        return [list $status $text]
    }
    list 0 $text
}

proc edit_sizes {copy pattern replacement} {
    set path $copy/$::sizes
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern in $path"
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc set_size {copy name value} {
    edit_sizes $copy "^set\\s+$name\\s.*$" "set $name $value"
}

proc drop_size {copy name} {
    edit_sizes $copy "^set\\s+$name\\s.*\n" ""
}

# Whether the netlist and the GDS of the copy exist
proc outputs {copy} {
    list [file exists $copy/$::netlist] [file exists $copy/$::gds]
}

# ----------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------

test build-minimum "the committed sizes, at the kit minimum, build" -body {
    outputs [built_copy minimum]
} -result {1 1}

test build-width "a width just below the kit minimum is refused" -body {
    set copy [built_copy width]
    set_size $copy w_tail 0.415
    lassign [make_in $copy netlist gds] status text
    list [expr {$status != 0}] \
        [regexp {sa_latch\.sizes\.tcl \(w_tail\): device MT0 \(sky130_fd_pr__nfet_01v8\): W = 0\.415 um is below the kit minimum \(rule: W >= 0\.42 um\)} $text] \
        {*}[outputs $copy]
} -result {1 1 0 0}

test build-length "a length just below the kit minimum is refused" -body {
    set copy [built_copy length]
    set_size $copy l_precharge 0.145
    lassign [make_in $copy netlist gds] status text
    list [expr {$status != 0}] \
        [regexp {sa_latch\.sizes\.tcl \(l_precharge\): device MR0 \(sky130_fd_pr__pfet_01v8\): L = 0\.145 um is below the kit minimum \(rule: L >= 0\.15 um\)} $text] \
        {*}[outputs $copy]
} -result {1 1 0 0}

# The layout draws each pass device as two fingers, so 0.83 um is legal
# in the schematic and gives 0.415 um fingers in the layout.
test build-layout-half "a drawn finger below the kit minimum is refused by the layout" -body {
    set copy [built_copy layout_half]
    set_size $copy w_pass 0.83
    lassign [make_in $copy netlist gds] status text
    list [expr {$status != 0}] \
        [regexp {sa_latch\.sizes\.tcl: strip pass: W = 0\.415 um is below the kit minimum \(rule: W >= 0\.42 um\)} $text] \
        {*}[outputs $copy]
} -result {1 1 1 0}

test build-garbled "a size that is not a number is refused" -body {
    set copy [built_copy garbled]
    set_size $copy w_input 2.0x
    lassign [make_in $copy netlist gds] status text
    list [expr {$status != 0}] \
        [regexp {\(w_input\): device MI1 \(sky130_fd_pr__nfet_01v8\): W = "2\.0x" is not a number \(rule: W is a plain number in um\)} $text] \
        {*}[outputs $copy]
} -result {1 1 0 0}

test build-unset "a size that is not set is refused" -body {
    set copy [built_copy unset]
    drop_size $copy l_tail
    lassign [make_in $copy netlist gds] status text
    list [expr {$status != 0}] \
        [regexp {sa_latch\.sizes\.tcl: device MT0 \(sky130_fd_pr__nfet_01v8\): L reads \$l_tail, which is not set \(rule: every size is set\)} $text] \
        {*}[outputs $copy]
} -result {1 1 0 0}

# ----------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------

test build-no-sizes "a missing sizes file leaves no stale build" -body {
    set copy [built_copy no_sizes]
    file delete $copy/$sizes
    lassign [make_in $copy netlist gds] status text
    list [expr {$status != 0}] \
        [regexp -all {sizes file design/sa_latch/sa_latch\.sizes\.tcl is missing} $text] \
        {*}[outputs $copy]
} -result {1 1 0 0}

test build-no-kit "a kit that is not installed leaves no stale build" -body {
    set copy [built_copy no_kit]
    lassign [make_in $copy netlist PDK=nokit] status text
    list [expr {$status != 0}] \
        [regexp -all {kit nokit is not installed under \S+ \(no \S+/nokit/libs\.tech/xschem/xschemrc\)} $text] \
        [regexp {xschem -n} $text] \
        {*}[outputs $copy]
} -result {1 1 0 0 0}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

# The case file stands in for a fresh xschem netlist of the copy
test build-netlist "a netlist with an unset or garbled size is refused" -body {
    set copy [built_copy netlist]
    set channel [open tests/cases/sa_latch_unset.spice]
    set text [read $channel]
    close $channel
    set channel [open $copy/build/xschem/sa_latch.spice w]
    puts -nonewline $channel $text
    close $channel
    lassign [make_in $copy netlist] status text
    list [expr {$status != 0}] \
        [regexp {build/xschem/sa_latch\.spice:10: XMT0: L=\? has no value \(rule: every parameter of a device line has a value\)} $text] \
        [regexp {build/xschem/sa_latch\.spice:8: XMI1: W = "2\.0x" is not a number \(rule: W is a plain number in um\)} $text] \
        [file exists $copy/$netlist]
} -result {1 1 1 0}

cleanupTests
