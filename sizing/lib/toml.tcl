# ----------------------------------------------------------------------
# toml.tcl    Reader for the TOML subset of the sign-off files
# ----------------------------------------------------------------------

namespace eval toml {
    variable text ""
    variable position 0
    variable path ""
}

# ----------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------

# Dict of the file.  Tables are nested dicts, an array of tables is a
# list of dicts, and include is kept as a plain key.
proc toml::read {file} {
    variable text
    variable position
    variable path

    set path $file
    if {[catch {open $file r} channel]} {
        error "$file: cannot read ($channel)" {} [list TOML $file 0]
    }
    if {[catch {::read $channel} content]} {
        close $channel
        error "$file: cannot read ($content)" {} [list TOML $file 0]
    }
    close $channel

    set text $content
    set position 0
    return [document]
}

# ----------------------------------------------------------------------
# Errors and scanning
# ----------------------------------------------------------------------

proc toml::line_at {index} {
    variable text
    expr {[regexp -all \n [string range $text 0 [expr {$index - 1}]]] + 1}
}

proc toml::fail {message {index ""}} {
    variable path
    variable position
    if {$index eq ""} {
        set index $position
    }
    set line [line_at $index]
    error "$path:$line: $message" {} [list TOML $path $line]
}

proc toml::peek {{count 1}} {
    variable text
    variable position
    string range $text $position [expr {$position + $count - 1}]
}

proc toml::at_end {} {
    variable text
    variable position
    expr {$position >= [string length $text]}
}

proc toml::skip_blanks {} {
    variable text
    variable position
    while {[string index $text $position] in {" " "\t"}} {
        incr position
    }
}

# Blanks, newlines and comments, as between the values of an array
proc toml::skip_space {} {
    variable text
    variable position
    while {![at_end]} {
        set character [string index $text $position]
        if {$character in {" " "\t" "\n" "\r"}} {
            incr position
        } elseif {$character eq "#"} {
            skip_comment
        } else {
            break
        }
    }
}

proc toml::skip_comment {} {
    variable text
    variable position
    set end [string first \n $text $position]
    if {$end < 0} {
        set position [string length $text]
    } else {
        set position $end
    }
}

# Blanks and a comment up to the end of the line, which must follow
proc toml::end_of_line {} {
    variable position
    skip_blanks
    if {[peek] eq "#"} {
        skip_comment
    }
    if {[peek] eq "\r"} {
        incr position
    }
    if {[at_end]} {
        return
    }
    if {[peek] ne "\n"} {
        fail "cannot parse: [this_line]"
    }
    incr position
}

# Whole line at the current position, for messages
proc toml::this_line {} {
    variable text
    variable position
    set start [string last \n $text [expr {$position - 1}]]
    set end [string first \n $text $position]
    if {$end < 0} {
        set end [string length $text]
    }
    string trim [string range $text [expr {$start + 1}] [expr {$end - 1}]]
}

# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

proc toml::document {} {
    variable position

    set root      [dict create]
    set arrays    {}
    set section   [dict create]
    set kind      root
    set name      ""

    while 1 {
        skip_space
        if {[at_end]} {
            break
        }
        set start $position

        if {[peek 2] eq "\[\["} {
            incr position 2
            set header [header_key "\]\]"]
            set root [commit $root $kind $name $section]
            if {[dict exists $root $header] && $header ni $arrays} {
                fail "duplicate key \"$header\"" $start
            }
            lappend arrays $header
            set kind    array
            set name    $header
            set section [dict create]
            end_of_line
            continue
        }

        if {[peek] eq "\["} {
            incr position
            set header [header_key "\]"]
            set root [commit $root $kind $name $section]
            if {[dict exists $root $header]} {
                fail "duplicate key \"$header\"" $start
            }
            set kind    table
            set name    $header
            set section [dict create]
            end_of_line
            continue
        }

        lassign [pair] key value
        if {[dict exists $section $key]} {
            fail "duplicate key \"$key\"" $start
        }
        dict set section $key $value
        end_of_line
    }

    commit $root $kind $name $section
}

# The root with the finished section in it
proc toml::commit {root kind name section} {
    switch -- $kind {
        root {
            return $section
        }
        table {
            dict set root $name $section
        }
        array {
            dict lappend root $name $section
        }
    }
    return $root
}

proc toml::header_key {close} {
    variable position
    skip_blanks
    set key [key]
    skip_blanks
    if {[peek [string length $close]] ne $close} {
        fail "cannot parse: [this_line]"
    }
    incr position [string length $close]
    return $key
}

# ----------------------------------------------------------------------
# Keys and values
# ----------------------------------------------------------------------

proc toml::key {} {
    variable text
    variable position
    if {[peek] eq "\""} {
        return [basic_string]
    }
    if {![regexp -start $position {\A[A-Za-z0-9_-]+} $text key]} {
        fail "cannot parse: [this_line]"
    }
    incr position [string length $key]
    return $key
}

proc toml::pair {} {
    variable position
    set key [key]
    skip_blanks
    if {[peek] ne "="} {
        fail "cannot parse: [this_line]"
    }
    incr position
    skip_blanks
    list $key [value]
}

proc toml::value {} {
    variable text
    variable position

    switch -- [peek] {
        "\"" {return [basic_string]}
        "'"  {return [literal_string]}
        "\[" {return [array_value]}
        "\{" {return [inline_table]}
    }

    # Words and numbers end at a blank, a separator or a comment
    set pattern {\A(?:true|false|[-+]?(?:0|[1-9](?:_?[0-9])*)(?:\.[0-9](?:_?[0-9])*)?(?:[eE][-+]?[0-9](?:_?[0-9])*)?)(?=[ \t\r\n,\]\}#]|$)}
    if {![regexp -start $position $pattern $text word]} {
        fail "cannot parse: [this_line]"
    }
    incr position [string length $word]
    if {$word in {true false}} {
        return $word
    }
    string trimleft [string map {_ ""} $word] +
}

proc toml::basic_string {} {
    variable text
    variable position

    set start $position
    incr position
    set result ""
    while 1 {
        set character [string index $text $position]
        if {$character eq "" || $character eq "\n"} {
            fail "unterminated string" $start
        }
        incr position
        if {$character eq "\""} {
            return $result
        }
        if {$character ne "\\"} {
            append result $character
            continue
        }
        set escape [string index $text $position]
        incr position
        switch -- $escape {
            b    {append result \b}
            t    {append result \t}
            n    {append result \n}
            f    {append result \f}
            r    {append result \r}
            "\"" {append result "\""}
            "\\" {append result "\\"}
            u - U {
                set digits [expr {$escape eq "u" ? 4 : 8}]
                set code [string range $text $position [expr {$position + $digits - 1}]]
                if {![regexp "^\[0-9A-Fa-f\]{$digits}\$" $code]} {
                    fail "bad escape \\$escape$code in a string" $start
                }
                append result [format %c [scan $code %x]]
                incr position $digits
            }
            default {
                fail "bad escape \\$escape in a string" $start
            }
        }
    }
}

proc toml::literal_string {} {
    variable text
    variable position
    set start $position
    set close [string first ' $text [expr {$position + 1}]]
    set newline [string first \n $text $position]
    if {$close < 0 || ($newline >= 0 && $newline < $close)} {
        fail "unterminated string" $start
    }
    set position [expr {$close + 1}]
    string range $text [expr {$start + 1}] [expr {$close - 1}]
}

# Arrays may span lines and hold comments and a trailing comma
proc toml::array_value {} {
    variable position
    set start $position
    incr position
    set items {}
    while 1 {
        skip_space
        if {[at_end]} {
            fail "unterminated array" $start
        }
        if {[peek] eq "\]"} {
            incr position
            return $items
        }
        lappend items [value]
        skip_space
        if {[at_end]} {
            fail "unterminated array" $start
        }
        switch -- [peek] {
            ,    {incr position}
            "\]" {}
            default {
                fail "unterminated array, stopped at line [line_at $position]: [this_line]" $start
            }
        }
    }
}

# Inline tables stay on one line, as TOML requires
proc toml::inline_table {} {
    variable position
    set start $position
    incr position
    set table [dict create]
    skip_blanks
    if {[peek] eq "\}"} {
        incr position
        return $table
    }
    while 1 {
        skip_blanks
        if {[at_end] || [peek] in {"\n" "\r"}} {
            fail "unterminated inline table" $start
        }
        set here $position
        lassign [pair] key value
        if {[dict exists $table $key]} {
            fail "duplicate key \"$key\"" $here
        }
        dict set table $key $value
        skip_blanks
        switch -- [peek] {
            ,    {incr position}
            "\}" {incr position; return $table}
            ""   - "\n" - "\r" {fail "unterminated inline table" $start}
            default {fail "cannot parse: [this_line]"}
        }
    }
}
