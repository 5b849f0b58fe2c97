# ==========================================================================
#  verilog.tcl -- writes cell Verilog models from a Liberty file
# ==========================================================================
# usage: tclsh char/verilog.tcl LIBERTY OUTDIR

set here [file dirname [file normalize [info script]]]
source [file join $here liberty_reader.tcl]

namespace eval ivdo::verilog {
    #   Liberty    Verilog
    variable operators {
        or         |
        and        &
        xor        ^
    }

    # table positions used by the model being written
    variable positions {}

    # Domino output Q: low while C is low, high once F is high with C high,
    # else as it was. Each model file with a domino output carries it.
    variable udp_domino [join {
        "`ifndef IVDO__UDP_DOMINO_V"
        "`define IVDO__UDP_DOMINO_V"
        "primitive ivdo__udp_domino (Q, C, F);"
        "    output Q;"
        "    reg    Q;"
        "    input  C, F;"
        ""
        "    table"
        "    //  C  F  :  Q  :  Q+"
        "        0  ?  :  ?  :  0;"
        "        1  1  :  ?  :  1;"
        "        1  0  :  ?  :  -;"
        "        1  x  :  1  :  1;"
        "        x  0  :  0  :  0;"
        "    endtable"
        "endprimitive"
        "`endif"
    } \n]
}

# ==========================================================================
#  Functions
# ==========================================================================

# tokens of a Liberty function: pin names, 0, 1 and operators
proc ivdo::verilog::function_tokens {function} {
    set tokens {}
    set position 0
    set length [string length $function]
    while {$position < $length} {
        if {[regexp -start $position -indices {\A[ \t]+} $function span]} {
            set position [expr {[lindex $span 1] + 1}]
            continue
        }
        if {[regexp -start $position -indices {\A[A-Za-z_][A-Za-z0-9_]*} $function span]
                || [regexp -start $position -indices {\A[01]\M} $function span]} {
            lassign $span first last
            set word [string range $function $first $last]
            lappend tokens [expr {$word in {0 1} ? "constant" : "pin"}] $word
            set position [expr {$last + 1}]
            continue
        }
        set character [string index $function $position]
        if {[string first $character "!'&*|+^()"] < 0} {
            error "function \"$function\": unexpected '$character'"
        }
        lappend tokens operator $character
        incr position
    }
    return $tokens
}

# Liberty binds inversion first, then XOR, then AND, then OR; a space
# between two operands is an AND, like * and &.

# or := and {(| or +) and}
proc ivdo::verilog::parse_or {} {
    upvar 1 tokens tokens index index function function
    set operands [list [parse_and]]
    while {[lindex $tokens $index] eq "operator" && [lindex $tokens $index+1] in {| +}} {
        incr index 2
        lappend operands [parse_and]
    }
    return [expr {[llength $operands] == 1 ? [lindex $operands 0] : [list or {*}$operands]}]
}

# and := xor {[& or *] xor}
proc ivdo::verilog::parse_and {} {
    upvar 1 tokens tokens index index function function
    set operands [list [parse_xor]]
    while 1 {
        lassign [lrange $tokens $index $index+1] type text
        if {$type eq "operator" && $text in {& *}} {
            incr index 2
        } elseif {!($type in {pin constant} || ($type eq "operator" && $text in {( !}))} {
            break
        }
        lappend operands [parse_xor]
    }
    return [expr {[llength $operands] == 1 ? [lindex $operands 0] : [list and {*}$operands]}]
}

# xor := not {^ not}
proc ivdo::verilog::parse_xor {} {
    upvar 1 tokens tokens index index function function
    set operands [list [parse_not]]
    while {[lindex $tokens $index] eq "operator" && [lindex $tokens $index+1] eq "^"} {
        incr index 2
        lappend operands [parse_not]
    }
    return [expr {[llength $operands] == 1 ? [lindex $operands 0] : [list xor {*}$operands]}]
}

# not := ! not | primary {'}
proc ivdo::verilog::parse_not {} {
    upvar 1 tokens tokens index index function function
    lassign [lrange $tokens $index $index+1] type text
    if {$type eq "operator" && $text eq "!"} {
        incr index 2
        return [list not [parse_not]]
    }

    # primary
    if {$type in {pin constant}} {
        incr index 2
        set node [list $type $text]
    } elseif {$type eq "operator" && $text eq "("} {
        incr index 2
        set node [parse_or]
        if {[lrange $tokens $index $index+1] ne {operator )}} {
            error "function \"$function\": unbalanced parentheses"
        }
        incr index 2
    } elseif {$type eq ""} {
        error "function \"$function\": ends where an operand is expected"
    } else {
        error "function \"$function\": unexpected '$text'"
    }

    while {[lrange $tokens $index $index+1] eq {operator '}} {
        incr index 2
        set node [list not $node]
    }
    return $node
}

# Verilog text of a parsed function; nested operations get parentheses
proc ivdo::verilog::emit {node {nested 0}} {
    variable operators
    set rest [lrange $node 1 end]
    switch -- [lindex $node 0] {
        pin {
            return [lindex $rest 0]
        }
        constant {
            return 1'b[lindex $rest 0]
        }
        not {
            return ~[emit [lindex $rest 0] 1]
        }
    }
    set parts {}
    foreach operand $rest {
        lappend parts [emit $operand 1]
    }
    set text [join $parts " [dict get $operators [lindex $node 0]] "]
    return [expr {$nested ? "($text)" : $text}]
}

# parse tree of a Liberty function over the pins INPUTS
proc ivdo::verilog::parse {function inputs} {
    set tokens [function_tokens $function]
    if {$tokens eq ""} {
        error "function \"$function\" is empty"
    }
    set index 0
    set tree [parse_or]
    if {$index < [llength $tokens]} {
        set text [lindex $tokens $index+1]
        if {$text eq ")"} {
            error "function \"$function\": unbalanced parentheses"
        }
        error "function \"$function\": unexpected '$text'"
    }
    foreach {type text} $tokens {
        if {$type eq "pin" && $text ni $inputs} {
            error "function \"$function\": $text is not an input pin"
        }
    }
    return $tree
}

# Verilog expression of a Liberty function over the pins INPUTS
proc ivdo::verilog::translate {function inputs} {
    return [emit [parse $function $inputs]]
}

# ==========================================================================
#  Delays
# ==========================================================================

# value at the middle of each index, and the positions used as
# {entry last} pairs
proc ivdo::verilog::middle {table} {
    set position {}
    set middles  {}
    foreach index {index_1 index_2} {
        set count [llength [dict get $table $index]]
        if {$count == 0} {
            lappend position {}
            continue
        }
        if {$count % 2 == 0} {
            error "liberty: [dict get $table where]: $index has $count points, so no middle entry"
        }
        lappend position [list [expr {$count / 2}] [expr {$count - 1}]]
        lappend middles [expr {$count / 2}]
    }

    # A table with index_1 alone is one row, and a scalar is one value.
    set values [dict get $table values]
    switch -- [llength $middles] {
        2 { set value [lindex $values {*}$middles] }
        1 { set value [lindex $values 0 $middles] }
        0 { set value [lindex $values 0 0] }
    }
    return [list $value $position]
}

# delay text in ns; the positions used are noted for the file header
proc ivdo::verilog::delay {table factor} {
    variable positions
    lassign [middle $table] value position
    if {$position ni $positions} {
        lappend positions $position
    }
    return [format %.12g [expr {$value * $factor}]]
}

# rise and fall delays of an arc; an arc with one table uses it for both
proc ivdo::verilog::arc_delays {arc factor output} {
    set tables [dict get $arc tables]
    set found {}
    foreach name {cell_rise cell_fall} {
        if {[dict exists $tables $name]} {
            lappend found [delay [dict get $tables $name] $factor]
        } else {
            lappend found {}
        }
    }
    lassign $found rise fall
    if {$rise eq "" && $fall eq ""} {
        error "liberty: [dict get $arc where]: arc [dict get $arc related_pin] -> $output\
            has no cell_rise or cell_fall table"
    }
    if {$rise eq ""} {
        set rise $fall
    }
    if {$fall eq ""} {
        set fall $rise
    }
    return [list $rise $fall]
}

# ==========================================================================
#  Module
# ==========================================================================

# The pin whose falling edge alone lowers an output, or "" for an output
# that follows its function. Liberty says so when every arc with a
# cell_fall table is a falling_edge arc of that one pin: a domino output,
# which rises with its function and stays high until that pin falls.
proc ivdo::verilog::release {arcs} {
    set pins {}
    foreach arc $arcs {
        if {![dict exists $arc tables cell_fall]} {
            continue
        }
        if {[dict get $arc timing_type] ne "falling_edge"} {
            return ""
        }
        lappend pins {*}[dict get $arc related_pin]
    }
    set pins [lsort -unique $pins]
    return [expr {[llength $pins] == 1 ? [lindex $pins 0] : ""}]
}

# A domino output's function must be false while its release pin is low;
# it is taken so only where it is that pin ANDed with other terms.
proc ivdo::verilog::check_domino {tree clock where output} {
    if {$tree eq [list pin $clock]
            || ([lindex $tree 0] eq "and" && [list pin $clock] in [lrange $tree 1 end])} {
        return
    }
    error "liberty: $where: output $output falls only on $clock's falling edge,\
        but its function is not $clock ANDed with the rest"
}

# specify lines of one output, in timing group order; the rising_edge and
# falling_edge arcs of one related pin become one path. A domino output's
# data path is taken only while CLOCK is high and starts at the input's
# edge, so its one delay is the cell_rise entry, and the clock's path alone
# lowers the output, even where an input rises as the clock falls.
proc ivdo::verilog::paths {library pin output inputs factor {clock ""}} {
    set arcs [ivdo::liberty::timings $pin $library]
    if {$arcs eq ""} {
        error "liberty: [ivdo::liberty::where $pin]: output $output has no timing group"
    }

    # edge arcs by related pin
    set edges [dict create]
    foreach arc $arcs {
        set type [dict get $arc timing_type]
        if {$type ni {rising_edge falling_edge}} {
            continue
        }
        set expected [dict get {rising_edge cell_rise falling_edge cell_fall} $type]
        set other    [dict get {rising_edge cell_fall falling_edge cell_rise} $type]
        if {[dict exists $arc tables $other]} {
            error "liberty: [dict get $arc where]: $type arc to $output has a $other table;\
                only a clock arc that moves $output one way is written"
        }
        if {![dict exists $arc tables $expected]} {
            error "liberty: [dict get $arc where]: $type arc to $output has no $expected table"
        }
        foreach related [dict get $arc related_pin] {
            if {[dict exists $edges $related $type]} {
                error "liberty: [dict get $arc where]: second $type arc from $related to $output"
            }
            dict set edges $related $type [delay [dict get $arc tables $expected] $factor]
        }
    }

    # paths
    set lines   {}
    set written {}
    set merged  {}
    foreach arc $arcs {
        set type [dict get $arc timing_type]
        foreach related [dict get $arc related_pin] {
            if {$related ni $inputs} {
                error "liberty: [dict get $arc where]: related_pin $related is not an input of the cell"
            }
            if {$related in $merged} {
                continue
            }
            if {$related in $written} {
                error "liberty: [dict get $arc where]: second arc from $related to $output"
            }
            lappend written $related
            switch -- $type {
                combinational {
                    set sense [dict get $arc timing_sense]
                    if {$clock ne ""} {
                        switch -- $sense {
                            positive_unate { set path "if ($clock) (posedge $related => ($output +: $related))" }
                            negative_unate { set path "if ($clock) (negedge $related => ($output -: $related))" }
                            default {
                                error "liberty: [dict get $arc where]: arc $related -> $output is\
                                    $sense; a domino output's arcs must be unate"
                            }
                        }
                        lappend lines [list $path [lindex [arc_delays $arc $factor $output] 0]]
                        continue
                    }
                    switch -- $sense {
                        positive_unate { set operator +=> }
                        negative_unate { set operator -=> }
                        non_unate - "" { set operator => }
                        default {
                            error "liberty: [dict get $arc where]: unknown timing_sense $sense"
                        }
                    }
                    lappend lines [list "($related $operator $output)" [arc_delays $arc $factor $output]]
                }
                rising_edge - falling_edge {
                    lappend merged $related
                    set both [dict merge {rising_edge {} falling_edge {}} [dict get $edges $related]]
                    set rise [dict get $both rising_edge]
                    set fall [dict get $both falling_edge]
                    if {$rise eq ""} {
                        set rise $fall
                    }
                    if {$fall eq ""} {
                        set fall $rise
                    }
                    lappend lines [list "($related => $output)" [list $rise $fall]]
                }
                default {
                    error "liberty: [dict get $arc where]: timing_type $type is not written to Verilog"
                }
            }
        }
    }
    return $lines
}

# positions in words, for the file header
proc ivdo::verilog::positions_text {positions} {
    set phrases {}
    foreach position $positions {
        set words {}
        foreach index {index_1 index_2} entry $position {
            if {$entry ne ""} {
                lassign $entry used last
                lappend words "$index entry $used of 0..$last"
            }
        }
        if {$words eq ""} {
            lappend phrases "the single value of a scalar table"
        } else {
            lappend phrases [join $words " and "]
        }
    }
    return [join $phrases ", or "]
}

# TEXT in lines of at most 76 characters, each starting with PREFIX
proc ivdo::verilog::wrap {text prefix} {
    set lines {}
    set line $prefix
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne $prefix && [string length "$line $word"] > 76} {
            lappend lines $line
            set line $prefix
        }
        append line [expr {$line eq $prefix ? "" : " "}] $word
    }
    lappend lines $line
    return $lines
}

# whole model file of one cell; SOURCE names the Liberty in the header
proc ivdo::verilog::module {library cell_name source} {
    set cell   [ivdo::liberty::cell $library $cell_name]
    set factor [ivdo::liberty::time_to_ns $library]

    # ports in Liberty order
    set ports   {}
    set inputs  {}
    set outputs {}
    foreach pin [ivdo::liberty::pins $cell] {
        set name      [lindex [ivdo::liberty::args $pin] 0]
        set direction [ivdo::liberty::attribute $pin direction]
        switch -- $direction {
            input {
                if {[ivdo::liberty::groups $pin timing] ne ""} {
                    error "liberty: [ivdo::liberty::where $pin]: input $name has timing groups;\
                        setup and hold checks are not written"
                }
                lappend inputs $name
            }
            output {
                lappend outputs $pin
            }
            default {
                error "liberty: [ivdo::liberty::where $pin]: pin $name has direction $direction;\
                    only input and output are written"
            }
        }
        lappend ports [list $direction $name]
    }
    if {$outputs eq ""} {
        error "liberty: [ivdo::liberty::where $cell]: cell $cell_name has no output pin"
    }

    # functions and paths
    variable positions {}
    set assigns {}
    set specify {}
    set domino  {}
    foreach pin $outputs {
        set name [lindex [ivdo::liberty::args $pin] 0]
        set function [ivdo::liberty::attribute $pin function {}]
        if {$function eq ""} {
            error "liberty: [ivdo::liberty::where $pin]: output $name of $cell_name has no function"
        }
        if {[catch {parse $function $inputs} tree]} {
            error "liberty: [ivdo::liberty::where $pin]: output $name of $cell_name: $tree"
        }
        set clock [release [ivdo::liberty::timings $pin $library]]
        if {$clock eq ""} {
            lappend assigns "    assign $name = [emit $tree];"
        } else {
            check_domino $tree $clock [ivdo::liberty::where $pin] $name
            lappend domino $name $clock
            lappend assigns \
                "    // $name rises with its function and stays high until $clock falls" \
                "    ivdo__udp_domino domino_$name ($name, $clock, [emit $tree]);"
        }
        lappend specify {*}[paths $library $pin $name $inputs $factor $clock]
    }

    # text
    set rule [string repeat = 74]
    set unit [ivdo::liberty::attribute $library time_unit]
    set lines [list \
        "// $rule" \
        "//  $cell_name.v -- functional model with delays from its Liberty" \
        "// $rule"]
    set note "Generated from $source by char/verilog.tcl; do not edit.\
        Each specify delay is the cell_rise or cell_fall entry at the middle\
        input transition and middle load ([positions_text $positions]),\
        converted from time_unit \"$unit\" to ns."
    foreach {name clock} $domino {
        append note " Liberty lowers $name only on $clock's falling edge, so the\
            model holds $name: it rises with its function and stays high until\
            $clock falls. A data path to $name is taken only while $clock is\
            high, starts at the input's edge and has its cell_rise entry as its\
            one delay."
    }
    lappend lines {*}[wrap $note "// "]
    lappend lines "" "`timescale 1ns/1ps" ""
    if {$domino ne ""} {
        variable udp_domino
        lappend lines {*}[split $udp_domino \n] ""
    }
    lappend lines \
        "`celldefine" \
        "module $cell_name ("
    set names {}
    foreach port $ports {
        lappend names "    [lindex $port 1]"
    }
    lappend lines [join $names ",\n"] ");"
    foreach port $ports {
        lappend lines [format "    %-6s %s;" {*}$port]
    }
    lappend lines "" {*}$assigns "" "    specify"
    set width 0
    foreach line $specify {
        set width [expr {max($width, [string length [lindex $line 0]])}]
    }
    foreach line $specify {
        lassign $line path delays
        if {[llength $delays] == 1} {
            lappend lines [format "        %-*s = %s;" $width $path $delays]
        } else {
            lappend lines [format "        %-*s = (%s);" $width $path [join $delays ", "]]
        }
    }
    lappend lines "    endspecify" "endmodule" "`endcelldefine" ""
    return [join $lines \n]
}

# ==========================================================================
#  Command line
# ==========================================================================

# Every model is built before any is written, so that an error leaves
# OUTDIR as it was.
proc ivdo::verilog::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: verilog.tcl LIBERTY OUTDIR"
    }
    lassign $argv source outdir
    set library [ivdo::liberty::read $source]
    set cells [ivdo::liberty::cells $library]
    if {$cells eq ""} {
        error "liberty: [ivdo::liberty::where $library]: no cell"
    }

    set texts {}
    foreach cell $cells {
        dict set texts $cell [module $library $cell $source]
    }

    file mkdir $outdir
    dict for {cell text} $texts {
        set handle [open [file join $outdir $cell.v] w]
        puts -nonewline $handle $text
        close $handle
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ivdo::verilog::main $argv} message]} {
        puts stderr "verilog: $message"
        exit 1
    }
}
