# ----------------------------------------------------------------------
# lib.tcl    Shared procedures of the bench tests
# ----------------------------------------------------------------------

package require tcltest

set ::root [file normalize [file join [file dirname [info script]] ..]]
cd $::root

# Number, or a range low..high as signoff prints it
set ::number {-?[0-9]+(?:\.[0-9]+)?(?:e[-+]?[0-9]+)?}

# Run one bench through signoff and return all that it printed.
proc simulate {bench corner out args} {
    set command [list signoff sim signoff/sense_amp.toml $bench --corner $corner \
                     --out build/tests/$out -j 2 {*}$args]
    catch {exec {*}$command 2>@1} text
    return $text
}

# Each value that the bench printed under a name, as {low high}, or an
# error when the name is missing.
proc figure {text bench name} {
    if {![regexp -line "^$bench \[^:\]*: (.*)\$" $text -> values]} {
        error "no line of bench $bench in: $text"
    }
    set pattern "(?:^|, )$name=($::number)(?:\\.\\.($::number))?"
    if {![regexp $pattern $values -> low high]} {
        error "no $name in: $values"
    }
    if {$high eq ""} {
        set high $low
    }
    list $low $high
}

# Both ends of a figure within a tolerance of a target
proc near {text bench name target tolerance} {
    lassign [figure $text $bench $name] low high
    expr {abs($low - $target) <= $tolerance && abs($high - $target) <= $tolerance}
}

# Values that a run printed under a name, read from its log, for a bench
# whose figures outrun signoff's one-line summary
proc logged {out bench corner name} {
    set path build/tests/$out/spec/$bench/$corner/run.log
    if {[catch {open $path r} channel]} {
        error "no log $path"
    }
    set text [read $channel]
    close $channel
    set found {}
    foreach {- value} [regexp -all -inline -line "^$name = ($::number)\\s*\$" $text] {
        lappend found $value
    }
    if {[llength $found] == 0} {
        error "no $name in $path"
    }
    return $found
}

proc has_figure {text bench name} {
    expr {![catch {figure $text $bench $name}]}
}

# A copy of the project's sources at the given folder with one patch
# applied, built by the given make targets.  Returns the copy's folder.
proc patched_copy {patch copy targets} {
    file delete -force $copy
    file mkdir $copy
    exec rsync -a --exclude /build --exclude /.git $::root/ $copy/
    exec patch -d $copy -p1 -s < $patch
    exec make -C $copy {*}$targets 2>@1
    return $copy
}

# A copy with one fault patch of tests/faults applied
proc faulty_copy {fault targets} {
    patched_copy $::root/tests/faults/$fault.patch $::root/build/tests/copies/$fault $targets
}

# Run a command of this file with the project root moved to a copy.
proc exec_in {copy args} {
    set here [pwd]
    cd $copy
    try {
        return [{*}$args]
    } finally {
        cd $here
    }
}
