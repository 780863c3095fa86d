# ----------------------------------------------------------------------
# char.tcl    Kit characterisation runs and their generated files
# ----------------------------------------------------------------------

namespace eval char {
    variable root  [file normalize [file join [file dirname [info script]] .. ..]]
    variable decks [file join $root char]
    variable runs  [file join $root build char]

    # Corners of the specification
    variable corners {
        tt      {process tt vdd 1.8 temp 27}
        ss_hot  {process ss vdd 1.5 temp 125}
        ff_cold {process ff vdd 1.5 temp -40}
    }

    # Device constants
    variable types   {nfet_01v8 pfet_01v8}
    variable lengths {0.15 0.25 0.35 0.5 0.75 1.0}
    variable width   1.0

    # Seed of the device runs, whose mismatch is off
    variable seed 612270001

    # Drain of one finger as the kit's symbols draw it
    variable drain_length 0.29

    # Pelgrom bench.  The seed rises by one a run from the first.
    variable grid {
        nfet_01v8 {widths {0.42 0.55 0.84 1.1 2.0 4.0} lengths {0.15 0.25 0.35 0.5 1.0} seed 1101}
        pfet_01v8 {widths {0.42 0.55 0.84 1.0}         lengths {0.15 0.2 0.3 0.5}       seed 1201}
    }
    variable pairs     2000
    variable overdrive 0.25

    # Pairs of one run.  An instance of the kit's FETs takes about 0.8 MB
    # in ngspice, so 2000 pairs in one run would need over 3 GB.
    variable chunk 500

    # Runs
    variable jobs    8
    variable timeout 600
}

proc char::usage {} {
    puts stderr "usage: elmsense char ?--jobs N?"
    return 2
}

proc char::main {arguments} {
    variable jobs
    set count $jobs
    if {[llength $arguments] % 2 != 0} {
        return [usage]
    }
    foreach {option value} $arguments {
        if {$option ne "--jobs" || ![string is integer -strict $value] || $value < 1} {
            return [usage]
        }
        set count $value
    }
    if {[catch {characterise $count} message]} {
        puts stderr "char: $message"
        return 2
    }
    return 0
}

# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

proc char::characterise {count} {
    variable runs
    variable decks
    variable corners
    variable types
    variable lengths
    variable width
    variable grid
    variable pairs
    variable chunk
    variable overdrive
    set started [clock milliseconds]
    set kit [check_tools]

    # Device constants and Pelgrom bias
    set device_runs {}
    foreach corner [dict keys $corners] {
        foreach type $types {
            foreach length $lengths {
                set folder [file join $runs device_${corner}_${type}_L$length]
                prepare_device $folder $kit $corner $type $width $length
                lappend device_runs $folder [list $corner $type $length]
            }
        }
    }
    set bias_runs {}
    foreach type $types {
        foreach width_point [dict get $grid $type widths] {
            foreach length [dict get $grid $type lengths] {
                set folder [file join $runs bias_${type}_W${width_point}_L$length]
                prepare_device $folder $kit tt $type $width_point $length
                lappend bias_runs $folder [list $type $width_point $length]
            }
        }
    }
    run_all [concat [dict keys $device_runs] [dict keys $bias_runs]] $count

    set constants {}
    dict for {folder point} $device_runs {
        lassign $point corner type length
        set vdd [dict get $corners $corner vdd]
        dict set constants $corner $type $length [device_constants $folder $vdd $width $length]
    }
    set biases {}
    dict for {folder point} $bias_runs {
        lassign $point type width_point length
        set sweep [read_sweep [file join $folder sweep.txt]]
        set vth [threshold [dict get $sweep gate] [dict get $sweep id]]
        set gate [expr {$vth + $overdrive}]
        set current [current_at [dict get $sweep gate] [dict get $sweep id] $gate]
        dict set biases $type [list $width_point $length] [list $current $gate]
    }

    # Pelgrom bench
    set pelgrom_runs {}
    foreach type $types {
        set seed [dict get $grid $type seed]
        dict for {point bias} [dict get $biases $type] {
            lassign $point width_point length
            lassign $bias current gate
            for {set part 1} {$part * $chunk <= $pairs} {incr part} {
                set folder [file join $runs pelgrom_${type}_W${width_point}_L${length}_$part]
                prepare_pelgrom $folder $kit $type $width_point $length $current $gate $seed
                dict lappend pelgrom_runs [list $type $width_point $length] $folder
                incr seed
            }
        }
    }
    run_all [concat {*}[dict values $pelgrom_runs]] $count

    set bench {}
    dict for {point folders} $pelgrom_runs {
        lassign $point type width_point length
        set nominal [nominal_gate $type [dict get $biases $type [list $width_point $length]]]
        set differences {}
        foreach folder $folders {
            set raw [file join $folder pairs.raw]
            if {[catch {pair_differences [read_raw $raw] $chunk $nominal} part]} {
                error "$raw: $part"
            }
            lappend differences {*}$part
        }
        set sigma [sigma_mv $differences]
        set avt [expr {$sigma * sqrt($width_point * $length)}]
        dict lappend bench $type [list $width_point $length $sigma $avt [llength $differences]]
    }
    set fits {}
    foreach type $types {
        dict set fits $type [fit [dict get $bench $type]]
    }

    # Generated files
    foreach corner [dict keys $corners] {
        write_devices [file join $decks sky130_$corner.tcl] $corner [dict get $constants $corner]
    }
    write_pelgrom [file join $decks pelgrom.tcl] $bench $fits

    # Summary
    set total [expr {[dict size $device_runs] + [dict size $bias_runs] + [llength [concat {*}[dict values $pelgrom_runs]]]}]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "char: %d runs under %s in %.0f s" $total $runs $seconds]
    foreach type $types {
        set worst 0.0
        foreach row [dict get $bench $type] {
            lassign $row width_point length sigma avt
            set miss [expr {abs([kit::fit_value [dict get $fits $type] $width_point $length] / $avt - 1.0)}]
            set worst [expr {max($worst, $miss)}]
        }
        puts [format "char: %s A_VT fit within %.1f%% of every bench point" $type [expr {100 * $worst}]]
    }
    puts "char: wrote [join [lmap corner [dict keys $corners] {file join char sky130_$corner.tcl}] {, }] and char/pelgrom.tcl"
}

# Returns the kit folder, or stops when ngspice or the kit is missing.
proc char::check_tools {} {
    variable corners
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH, so no run was made and no generated file was written"
    }
    set root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $root sky130A]
    dict for {corner setting} $corners {
        set process [dict get $setting process]
        set path [file join $kit libs.tech combined continuous parameters_fet_$process.spice]
        if {![file isfile $path]} {
            error "kit sky130A is not installed under $root (no $path), so no generated file was written"
        }
    }
    return $kit
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

proc char::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc char::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc char::header {kit process temp mismatch seed} {
    variable decks
    string map [list <kit> $kit <process> $process <temp> $temp <mismatch> $mismatch <seed> $seed] \
        [read_text [file join $decks header.sp]]
}

proc char::spice_name {type} {
    string range $type 0 3
}

proc char::sign {type} {
    expr {[spice_name $type] eq "pfet" ? -1 : 1}
}

# Gate voltage of the Pelgrom bias {current gate}, with the sign of the type
proc char::nominal_gate {type bias} {
    format %.4f [expr {[sign $type] * [lindex $bias 1]}]
}

# A fresh run folder with its deck and an ngspice start file
proc char::start_folder {folder deck} {
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    write_text [file join $folder run.sp] $deck
}

proc char::prepare_device {folder kit corner type width length} {
    variable corners
    variable decks
    variable seed
    variable drain_length
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]
    set area [expr {$drain_length * $width}]
    set perimeter [expr {2 * ($width + $drain_length)}]

    append deck "* elmsense char: $type at $corner, W $width um, L $length um\n"
    append deck [header $kit [dict get $setting process] [dict get $setting temp] 0 $seed]
    append deck ".param vdd=$vdd width=$width length=$length area=$area perimeter=$perimeter\n"
    append deck [read_text [file join $decks [spice_name $type].sp]]
    append deck ".end\n"
    start_folder $folder $deck
}

# Element lines holding <n> are written once for each pair.  Sizes and
# current go in as numbers, because ngspice takes minutes to expand
# thousands of instances whose values are brace expressions.
proc char::prepare_pelgrom {folder kit type width length current gate seed} {
    variable decks
    variable chunk
    variable corners
    set vds [expr {[sign $type] * [dict get $corners tt vdd]}]
    set vgate [nominal_gate $type [list $current $gate]]
    set body [string map [list <width> $width <length> $length <vds> $vds <vgate> $vgate \
                              <ibias> [format %.6e $current]] \
                  [read_text [file join $decks pelgrom_[spice_name $type].sp]]]
    set lines {}
    foreach line [split $body \n] {
        if {[string first <n> $line] < 0 || [string index [string trim $line] 0] eq "*"} {
            lappend lines $line
            continue
        }
        for {set index 1} {$index <= $chunk} {incr index} {
            lappend lines [string map [list <n> $index] $line]
        }
    }

    append deck "* elmsense char: Pelgrom bench of $type, W $width um, L $length um, $chunk pairs, seed $seed\n"
    append deck [header $kit tt 27 1 $seed]
    append deck [join $lines \n]
    append deck ".end\n"
    start_folder $folder $deck
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

# Runs ngspice in every folder, at most count at a time.  Once all have
# ended, any failed or timed-out run is an error.
proc char::run_all {folders count} {
    variable queue $folders
    variable running {}
    variable failures {}
    variable ended 0
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < $count} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        if {[dict size $running] > 0} {
            vwait [namespace current]::ended
        }
    }
    if {[llength $failures] > 0} {
        error "[llength $failures] of [llength $folders] runs failed, so no generated file was written:\n[join $failures \n]"
    }
}

proc char::start {folder} {
    variable running
    variable timeout
    set here [pwd]
    cd $folder
    set failed [catch {open |[list {*}[auto_execok ngspice] -b run.sp 2>@1] r} channel]
    cd $here
    if {$failed} {
        variable failures
        variable ended
        lappend failures "$folder: ngspice did not start: $channel"
        incr ended
        return
    }
    fconfigure $channel -blocking 0
    set log [open [file join $folder run.log] w]
    set timer [after [expr {$timeout * 1000}] [list [namespace current]::expire $channel]]
    dict set running $channel [dict create folder $folder log $log timer $timer]
    fileevent $channel readable [list [namespace current]::drain $channel]
}

proc char::drain {channel} {
    variable running
    puts -nonewline [dict get $running $channel log] [read $channel]
    if {[eof $channel]} {
        finish $channel ""
    }
}

proc char::expire {channel} {
    variable timeout
    foreach process [pid $channel] {
        catch {exec kill $process}
    }
    finish $channel "timed out after $timeout s"
}

proc char::finish {channel reason} {
    variable running
    variable failures
    variable ended
    set entry [dict get $running $channel]
    set folder [dict get $entry folder]
    after cancel [dict get $entry timer]
    close [dict get $entry log]
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message] && $reason eq ""} {
        set reason "ngspice failed: $message"
    }
    if {$reason eq ""} {
        set reason [log_error [file join $folder run.log]]
    }
    if {$reason ne ""} {
        lappend failures "$folder: $reason"
    }
    dict unset running $channel
    incr ended
}

# The first error line of an ngspice log, or nothing
proc char::log_error {path} {
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            return "ngspice reported: [string trim $line]"
        }
    }
    return ""
}

# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

# Values that a deck echoed as "name = value"
proc char::read_results {path names} {
    set text [read_text $path]
    set values {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "$path: no value of $name"
        }
        dict set values $name $value
    }
    return $values
}

# Gate voltage and drain current of the transfer sweep, as magnitudes
proc char::read_sweep {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set lines [split [string trim [read_text $path]] \n]
    set gate {}
    set id {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != 2} {
            error "$path:$number: expected two columns"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: $value is not a number"
            }
        }
        lassign $line voltage current
        lappend gate [expr {abs($voltage)}]
        lappend id [expr {abs($current)}]
    }
    if {[llength $gate] < 10} {
        error "$path: sweep holds [llength $gate] points"
    }
    dict create gate $gate id $id
}

# Threshold extrapolated in saturation: the zero of the tangent to
# sqrt(Id) at its steepest point
proc char::threshold {gate current} {
    set roots [lmap value $current {expr {sqrt($value)}}]
    set steepest -1
    set best 0.0
    for {set index 1} {$index < [llength $gate] - 1} {incr index} {
        set slope [expr {([lindex $roots $index+1] - [lindex $roots $index-1]) /
                         ([lindex $gate $index+1] - [lindex $gate $index-1])}]
        if {$slope > $best} {
            set best $slope
            set steepest $index
        }
    }
    if {$steepest < 2 || $steepest > [llength $gate] - 3} {
        error "sqrt(Id) is steepest at the end of the sweep, so no threshold is found"
    }
    expr {[lindex $gate $steepest] - [lindex $roots $steepest] / $best}
}

# vth and kprime of a sweep that ends at |Vgs| = vdd, so that
# Id(vdd) = kprime/2 W/L (vdd - vth)^2
proc char::square_law {gate current width length} {
    set vth [threshold $gate $current]
    set vdd [lindex $gate end]
    list $vth [expr {2 * [lindex $current end] * $length / ($width * ($vdd - $vth) ** 2)}]
}

# Current at one gate voltage, linear between sweep points
proc char::current_at {gate current voltage} {
    for {set index 1} {$index < [llength $gate]} {incr index} {
        set high [lindex $gate $index]
        if {$high >= $voltage} {
            set low [lindex $gate $index-1]
            set weight [expr {($voltage - $low) / ($high - $low)}]
            return [expr {(1.0 - $weight) * [lindex $current $index-1] + $weight * [lindex $current $index]}]
        }
    }
    error "gate voltage $voltage V lies beyond the sweep"
}

proc char::device_constants {folder vdd width length} {
    variable drain_length
    set sweep [read_sweep [file join $folder sweep.txt]]
    set gate [dict get $sweep gate]
    set id [dict get $sweep id]
    if {abs([lindex $gate end] - $vdd) > 1e-6} {
        error "[file join $folder sweep.txt]: sweep ends at [lindex $gate end] V, not at $vdd V"
    }
    lassign [square_law $gate $id $width $length] vth kprime

    set values [read_results [file join $folder run.log] {cgg cgd cj1 cj2 cj3}]
    dict with values {}
    set area [expr {$drain_length * $width}]
    set perimeter [expr {2 * ($width + $drain_length)}]
    set cov  [expr {$cgd / $width}]
    set cox  [expr {($cgg - 2 * $cov * $width) / ($width * $length)}]
    set cj   [expr {($cj2 - $cj1) / (2 * $area)}]
    set cjsw [expr {($cj3 - $cj1) / (2 * $perimeter)}]

    foreach name {kprime cov cox cj cjsw} {
        if {[set $name] <= 0} {
            error "$folder: $name [set $name] is not positive"
        }
    }
    if {$vth <= 0 || $vth >= $vdd} {
        error "$folder: vth $vth V lies outside 0 to $vdd V"
    }
    list $vth $kprime $cox $cov $cj $cjsw
}

# Operating point of an ASCII raw file, as a dict of vector and value
proc char::read_raw {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set lines [split [read_text $path] \n]
    set start [lsearch -exact $lines Variables:]
    set end [lsearch -exact $lines Values:]
    if {$start < 0 || $end < $start} {
        error "$path: no Variables and Values sections"
    }
    set names {}
    foreach line [lrange $lines $start+1 $end-1] {
        if {[string trim $line] ne ""} {
            lappend names [lindex $line 1]
        }
    }
    set values [lrange [join [lrange $lines $end+1 end] " "] 1 end]
    if {[llength $values] != [llength $names]} {
        error "$path: [llength $names] vectors but [llength $values] values"
    }
    set result {}
    foreach name $names value $values {
        if {![string is double -strict $value]} {
            error "$path: value $value of $name is not a number"
        }
        dict set result $name $value
    }
    return $result
}

# v(a<n>) - v(b<n>) of count pairs.  Every gate must lie within 0.5 V of
# the nominal one and their mean within 20 mV, which an operating point
# that converged elsewhere misses.
proc char::pair_differences {voltages count nominal} {
    set differences {}
    set sum 0.0
    for {set index 1} {$index <= $count} {incr index} {
        foreach side {a b} {
            set name v($side$index)
            if {![dict exists $voltages $name]} {
                error "pair $index has no $name"
            }
            set value [dict get $voltages $name]
            if {abs($value - $nominal) > 0.5} {
                error "$name is $value V, far from the nominal gate at $nominal V"
            }
            set sum [expr {$sum + $value}]
        }
        lappend differences [expr {[dict get $voltages v(a$index)] - [dict get $voltages v(b$index)]}]
    }
    set mean [expr {$sum / (2.0 * $count)}]
    if {abs($mean - $nominal) > 0.02} {
        error "gates lie at $mean V on average, away from the nominal gate at $nominal V"
    }
    return $differences
}

# Sample deviation in mV of differences in V
proc char::sigma_mv {differences} {
    set count [llength $differences]
    if {$count < 2} {
        error "a deviation needs two pairs or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$differences] / double($count)}]
    set sum 0.0
    foreach difference $differences {
        set sum [expr {$sum + ($difference - $mean) ** 2}]
    }
    expr {1000.0 * sqrt($sum / ($count - 1))}
}

# ----------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------

# Least squares on relative error over rows {W L sigma avt ...}, in the
# terms of kit::basis
proc char::fit {rows} {
    set size [llength [kit::basis 1 1]]
    set normal [lrepeat $size [lrepeat $size 0.0]]
    set right [lrepeat $size 0.0]
    foreach row $rows {
        lassign $row width length sigma avt
        set scaled [lmap term [kit::basis $width $length] {expr {$term / $avt}}]
        for {set i 0} {$i < $size} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $scaled $i]}]
            for {set j 0} {$j < $size} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $scaled $i] * [lindex $scaled $j]}]
            }
        }
    }
    set coefficients {}
    foreach term $::kit::terms value [solve $normal $right] {
        dict set coefficients $term $value
    }
    return $coefficients
}

# Gaussian elimination with partial pivoting
proc char::solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "fit is singular"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $column]
            lset matrix $column [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $vector $column]
            lset vector $column [lindex $vector $pivot]
            lset vector $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $result $j]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# ----------------------------------------------------------------------
# Generated files
# ----------------------------------------------------------------------

# Rows of a table, each in braces and padded into columns
proc char::table_lines {rows} {
    set widths {}
    foreach row $rows {
        set index 0
        foreach value $row {
            set length [string length $value]
            if {$index >= [llength $widths]} {
                lappend widths $length
            } elseif {$length > [lindex $widths $index]} {
                lset widths $index $length
            }
            incr index
        }
    }
    set lines {}
    foreach row $rows {
        set cells {}
        foreach value [lrange $row 0 end-1] width [lrange $widths 0 end-1] {
            lappend cells [format %-*s $width $value]
        }
        lappend cells [lindex $row end]
        lappend lines "    \{[join $cells {  }]\}"
    }
    return $lines
}

proc char::banner {generated name description} {
    set rule "# [string repeat - 70]"
    join [list "# Generated by sizing/elmsense char from $generated. Do not edit." \
              $rule "# $name    $description" $rule] \n
}

proc char::write_devices {path corner constants} {
    variable corners
    variable width
    set setting [dict get $corners $corner]
    set lines [list [banner "char/header.sp, char/nfet.sp and char/pfet.sp" [file tail $path] \
                         "Device constants of sky130A at $corner"]]
    lappend lines \
        "# [dict get $setting process], [dict get $setting vdd] V, [dict get $setting temp] C, W $width um, measured as the decks describe." \
        "# L in um, vth in V, kprime in A/V^2, cox and cj in F/um^2, cov and" \
        "# cjsw in F/um." ""
    dict for {type table} $constants {
        set rows [list {L vth kprime cox cov cj cjsw}]
        dict for {length values} $table {
            lassign $values vth kprime cox cov cj cjsw
            lappend rows [list $length [format %.4f $vth] \
                              {*}[lmap value [list $kprime $cox $cov $cj $cjsw] {format %.4e $value}]]
        }
        lappend lines "dict set ::kit::devices $corner $type \{" {*}[table_lines $rows] "\}" ""
    }
    write_text $path [join $lines \n]
}

proc char::write_pelgrom {path bench fits} {
    variable grid
    variable pairs
    variable chunk
    variable overdrive
    variable corners
    set lines [list [banner "char/header.sp, char/nfet.sp, char/pfet.sp, char/pelgrom_nfet.sp and char/pelgrom_pfet.sp" \
                         pelgrom.tcl "Threshold mismatch of sky130A pairs at tt"]]
    lappend lines \
        "# tt, 27 C, |Vds| [dict get $corners tt vdd] V.  sigma_mv is the deviation of the threshold" \
        "# difference of a pair at the current of the nominal device [format %.2f $overdrive] V above" \
        "# its vth, and avt_mvum = sigma_mv sqrt(W L) with W and L in um.  Each" \
        "# point holds $pairs pairs in runs of $chunk, and the seed rises by one a run" \
        "# in row order from [dict get $grid nfet_01v8 seed] (nfet_01v8) or [dict get $grid pfet_01v8 seed] (pfet_01v8).  The fit is" \
        "# avt_mvum = a0 + a1/W + a2/L + a3/(W L) + a4/(W L)^2." ""
    dict for {type rows} $bench {
        set table [list {W L sigma_mv avt_mvum pairs}]
        foreach row $rows {
            lassign $row width length sigma avt count
            lappend table [list $width $length [format %.3f $sigma] [format %.3f $avt] $count]
        }
        lappend lines "dict set ::kit::pelgrom $type \{" {*}[table_lines $table] "\}"
        set terms {}
        dict for {term value} [dict get $fits $type] {
            lappend terms $term [format %.6g $value]
        }
        lappend lines "dict set ::kit::pelgrom_fit $type \{$terms\}" ""
    }
    write_text $path [join $lines \n]
}
