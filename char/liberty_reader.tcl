# ==========================================================================
#  liberty_reader.tcl -- reads Liberty files into a node tree
# ==========================================================================
# A node is a list {kind name args body file line}. Kind is group, simple or
# complex; a group's body is its list of child nodes, a simple attribute's
# body is its value, and a complex attribute has an empty body. Quoted
# strings lose their quotes and any backslash-newline inside them.

namespace eval ivdo::liberty {
    variable table_names {
        cell_rise  cell_fall  rise_transition  fall_transition
        rise_constraint  fall_constraint
    }

    #   token      pattern
    variable patterns {
        space      {\A[ \t\r\n]+}
        continued  {\A\\[ \t]*\r?\n}
        comment    {\A/\*.*?\*/}
        word       {\A[A-Za-z0-9_.+\-\[\]!$'&|*^<>=?@#%~]+}
    }
}

# ==========================================================================
#  Nodes
# ==========================================================================

proc ivdo::liberty::kind {node} { lindex $node 0 }
proc ivdo::liberty::name {node} { lindex $node 1 }
proc ivdo::liberty::args {node} { lindex $node 2 }
proc ivdo::liberty::body {node} { lindex $node 3 }

# file:line of a node, for messages
proc ivdo::liberty::where {node} {
    return "[lindex $node 4]:[lindex $node 5]"
}

# child groups, optionally only those named NAME
proc ivdo::liberty::groups {node {name *}} {
    set found {}
    foreach child [body $node] {
        if {[kind $child] eq "group" && [string match $name [ivdo::liberty::name $child]]} {
            lappend found $child
        }
    }
    return $found
}

# value of a simple attribute; without DEFAULT a missing one is an error
proc ivdo::liberty::attribute {node name args} {
    foreach child [body $node] {
        if {[kind $child] eq "simple" && [ivdo::liberty::name $child] eq $name} {
            return [body $child]
        }
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    error "liberty: [where $node]: [ivdo::liberty::name $node] ([join [ivdo::liberty::args $node] ,]) has no $name"
}

# arguments of a complex attribute, or {} when absent
proc ivdo::liberty::complex {node name} {
    foreach child [body $node] {
        if {[kind $child] eq "complex" && [ivdo::liberty::name $child] eq $name} {
            return [ivdo::liberty::args $child]
        }
    }
    return {}
}

# ==========================================================================
#  Tokens
# ==========================================================================

# list of {type text line}; type is word, string, eof or the punctuation
# itself
proc ivdo::liberty::tokens {text file} {
    variable patterns
    set tokens {}
    set line   1
    set length [string length $text]
    set position 0

    while {$position < $length} {
        set character [string index $text $position]

        # punctuation
        if {[string first $character "(){}:;,"] >= 0} {
            lappend tokens [list $character $character $line]
            incr position
            continue
        }

        # quoted string
        if {$character eq "\""} {
            if {![regexp -start $position -indices {\A"((?:[^"\\\n]|\\.|\\\r?\n)*)"} $text - inner]} {
                error "liberty: $file:$line: unterminated string"
            }
            lassign $inner first last
            set value [string range $text $first $last]
            lappend tokens [list string [regsub -all {\\\r?\n} $value ""] $line]
            incr line [regexp -all {\n} $value]
            set position [expr {$last + 2}]
            continue
        }

        # space, continuation, comment, word
        set matched ""
        foreach {type pattern} $patterns {
            if {[regexp -start $position -indices $pattern $text span]} {
                set matched $type
                break
            }
        }
        if {$matched eq ""} {
            if {[string range $text $position $position+1] eq "/*"} {
                error "liberty: $file:$line: unterminated comment"
            }
            error "liberty: $file:$line: unexpected character '$character'"
        }
        lassign $span first last
        set chunk [string range $text $first $last]
        if {$matched eq "word"} {
            lappend tokens [list word $chunk $line]
        }
        incr line [regexp -all {\n} $chunk]
        set position [expr {$last + 1}]
    }
    lappend tokens [list eof "end of file" $line]
    return $tokens
}

# ==========================================================================
#  Parser
# ==========================================================================

# statements from token INDEX up to a closing brace (NESTED) or the end of
# the file; returns {nodes next_index}
proc ivdo::liberty::statements {tokens index file nested} {
    set nodes {}

    while 1 {
        lassign [lindex $tokens $index] type text line
        if {$type eq "eof" || ($type eq "\}" && $nested)} {
            return [list $nodes $index]
        }
        if {$type eq "\}"} {
            error "liberty: $file:$line: unmatched \}"
        }
        if {$type ne "word"} {
            error "liberty: $file:$line: expected a name, found '$text'"
        }
        set name $text
        set opened $line
        lassign [lindex $tokens [incr index]] type text line

        # simple attribute
        if {$type eq ":"} {
            lassign [lindex $tokens [incr index]] type value line
            if {$type ni {word string}} {
                error "liberty: $file:$line: $name has no value"
            }
            lassign [lindex $tokens [incr index]] type text line
            if {$type ne ";"} {
                error "liberty: $file:$line: expected ; after $name : $value, found '$text'"
            }
            incr index
            lappend nodes [list simple $name {} $value $file $opened]
            continue
        }
        if {$type ne "("} {
            error "liberty: $file:$line: expected : or ( after $name, found '$text'"
        }

        # arguments, separated by commas
        set arguments {}
        while 1 {
            lassign [lindex $tokens [incr index]] type text line
            if {$type eq ")" && $arguments eq ""} {
                break
            }
            if {$type ni {word string}} {
                error "liberty: $file:$line: unexpected '$text' in $name (...)"
            }
            lappend arguments $text
            lassign [lindex $tokens [incr index]] type text line
            if {$type eq ")"} {
                break
            }
            if {$type ne ","} {
                error "liberty: $file:$line: unexpected '$text' in $name (...)"
            }
        }

        # group or complex attribute
        lassign [lindex $tokens [incr index]] type text line
        if {$type eq ";"} {
            incr index
            lappend nodes [list complex $name $arguments {} $file $opened]
        } elseif {$type eq "\{"} {
            lassign [statements $tokens [incr index] $file 1] body index
            if {[lindex $tokens $index 0] eq "eof"} {
                error "liberty: $file:$opened: group $name ([join $arguments ,]) is not closed"
            }
            incr index
            lappend nodes [list group $name $arguments $body $file $opened]
        } else {
            error "liberty: $file:$line: expected \{ or ; after $name (...), found '$text'"
        }
    }
}

# nodes of TEXT; FILE names it in messages
proc ivdo::liberty::parse {text {file "(text)"}} {
    set tokens [tokens $text $file]
    return [lindex [statements $tokens 0 $file 0] 0]
}

# the library group of a Liberty file
proc ivdo::liberty::read {path} {
    if {![file isfile $path]} {
        error "liberty: $path: no such file"
    }
    if {[catch {open $path r} handle]} {
        error "liberty: $path: $handle"
    }
    set text [::read $handle]
    close $handle

    set nodes [parse $text $path]
    set libraries {}
    foreach node $nodes {
        if {[kind $node] eq "group" && [name $node] eq "library"} {
            lappend libraries $node
        } else {
            error "liberty: [where $node]: [name $node] outside the library group"
        }
    }
    if {[llength $libraries] != 1} {
        error "liberty: $path:1: [llength $libraries] library groups, expected one"
    }
    return [lindex $libraries 0]
}

# ==========================================================================
#  Cells and pins
# ==========================================================================

proc ivdo::liberty::cells {library} {
    set names {}
    foreach cell [groups $library cell] {
        lappend names [lindex [args $cell] 0]
    }
    return $names
}

proc ivdo::liberty::cell {library name} {
    foreach cell [groups $library cell] {
        if {[lindex [args $cell] 0] eq $name} {
            return $cell
        }
    }
    error "liberty: [where $library]: no cell $name"
}

# signal pins in file order; pg_pin groups are not among them
proc ivdo::liberty::pins {cell} {
    return [groups $cell pin]
}

proc ivdo::liberty::pin {cell name} {
    foreach pin [pins $cell] {
        if {[lindex [args $pin] 0] eq $name} {
            return $pin
        }
    }
    error "liberty: [where $cell]: cell [lindex [args $cell] 0] has no pin $name"
}

# attribute of a named pin; DEFAULT as in attribute
proc ivdo::liberty::pin_attribute {cell name attribute args} {
    return [ivdo::liberty::attribute [pin $cell $name] $attribute {*}$args]
}

# ==========================================================================
#  Tables and arcs
# ==========================================================================

# numbers of one Liberty list string such as "0.1, 0.2"
proc ivdo::liberty::numbers {node text} {
    set found {}
    foreach item [split $text ,] {
        set item [string trim $item]
        # Decimal only, and read by scan, so that 0x10 is refused and 010
        # is not taken as octal.
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $item]} {
            error "liberty: [where $node]: '$item' in [name $node] is not a number"
        }
        scan $item %g number
        lappend found $number
    }
    return $found
}

# template group of NAME, searched among every *_template group
proc ivdo::liberty::template {library name} {
    foreach group [groups $library *template*] {
        if {[lindex [args $group] 0] eq $name} {
            return $group
        }
    }
    return {}
}

# Indexes missing from a table come from its template when LIBRARY is given.
# Returns a dict of index_1, index_2 (each {} when absent), values as a list
# of rows, and where.
proc ivdo::liberty::table {group {library {}}} {
    set template {}
    set template_name [lindex [args $group] 0]
    if {$library ne "" && $template_name ne ""} {
        set template [template $library $template_name]
    }

    # indexes
    foreach index {index_1 index_2} {
        set text [complex $group $index]
        if {$text eq "" && $template ne ""} {
            set text [complex $template $index]
        }
        if {[llength $text] > 1} {
            error "liberty: [where $group]: $index of [name $group] has [llength $text] strings, expected one"
        }
        set axis($index) {}
        if {$text ne ""} {
            set axis($index) [numbers $group [lindex $text 0]]
        }
    }
    if {$axis(index_2) ne "" && $axis(index_1) eq ""} {
        error "liberty: [where $group]: [name $group] has index_2 but no index_1"
    }

    # values against the indexes
    set rows {}
    foreach text [complex $group values] {
        lappend rows [numbers $group $text]
    }
    if {$rows eq ""} {
        error "liberty: [where $group]: [name $group] has no values"
    }
    if {$axis(index_2) ne ""} {
        set expected_rows    [llength $axis(index_1)]
        set expected_columns [llength $axis(index_2)]
    } else {
        set expected_rows    1
        set expected_columns [expr {max(1, [llength $axis(index_1)])}]
    }
    if {[llength $rows] != $expected_rows} {
        error "liberty: [where $group]: [name $group] has [llength $rows] rows of values,\
            its indexes call for $expected_rows"
    }
    foreach row $rows {
        if {[llength $row] != $expected_columns} {
            error "liberty: [where $group]: [name $group] has a row of [llength $row] values,\
                its indexes call for $expected_columns"
        }
    }

    return [dict create index_1 $axis(index_1) index_2 $axis(index_2) values $rows \
        where [where $group]]
}

# timing groups of a pin, each a dict of related_pin, timing_type (default
# combinational), timing_sense ({} when absent), tables and where; tables
# holds the NLDM delay, slew and constraint groups by name, and other groups
# such as CCS are not read
proc ivdo::liberty::timings {pin {library {}}} {
    variable table_names
    set arcs {}
    foreach timing [groups $pin timing] {
        set tables [dict create]
        foreach group [groups $timing] {
            if {[name $group] ni $table_names} {
                continue
            }
            if {[dict exists $tables [name $group]]} {
                error "liberty: [where $group]: second [name $group] in one timing group"
            }
            dict set tables [name $group] [table $group $library]
        }
        lappend arcs [dict create \
            related_pin  [attribute $timing related_pin] \
            timing_type  [attribute $timing timing_type combinational] \
            timing_sense [attribute $timing timing_sense {}] \
            tables       $tables \
            where        [where $timing]]
    }
    return $arcs
}

# factor from the library's time_unit to ns
proc ivdo::liberty::time_to_ns {library} {
    set unit [attribute $library time_unit]
    if {![regexp {^(1|10|100)(ps|ns|us)$} $unit - count scale]} {
        error "liberty: [where $library]: time_unit \"$unit\" is not 1, 10 or 100 of ps, ns or us"
    }
    set per_ns [dict get {ps 0.001 ns 1.0 us 1000.0} $scale]
    return [expr {$count * $per_ns}]
}
