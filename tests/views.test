# ==========================================================================
#  views.test -- VREF as a signal input in Liberty, LEF and Verilog
# ==========================================================================
# The plan makes a dfd cell's VREF a signal input in every view: a Liberty
# pin with direction input and a capacitance, never a pg_pin; a LEF pin
# with DIRECTION INPUT and USE SIGNAL on met2; an input port of the
# Verilog model. The procedures are tried on cases first, then on the
# committed views.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
source [file join $root char liberty_reader.tcl]

set cell  ivdo__dfd_or8_1
set pin   VREF
set layer met2

namespace eval ivdo::views {}

proc ivdo::views::slurp {path} {
    if {![file isfile $path]} {
        error "views: $path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ==========================================================================
#  Liberty
# ==========================================================================

# PIN of CELL is a signal input of a library node: a pin group with
# direction input, a capacitance and no timing group, no pg_pin, no
# voltage_map, and no other pin relates to it
proc ivdo::views::liberty_input {library cell pin} {
    set group [ivdo::liberty::cell $library $cell]
    foreach supply [ivdo::liberty::groups $group pg_pin] {
        if {[lindex [ivdo::liberty::args $supply] 0] eq $pin} {
            error "views: [ivdo::liberty::where $supply]: $pin of $cell is a pg_pin"
        }
    }
    foreach map [ivdo::liberty::body $library] {
        if {[ivdo::liberty::kind $map] eq "complex" && [ivdo::liberty::name $map] eq "voltage_map"
                && [lindex [ivdo::liberty::args $map] 0] eq $pin} {
            error "views: [ivdo::liberty::where $map]: $pin has a voltage_map"
        }
    }

    set found [ivdo::liberty::pin $group $pin]
    set direction [ivdo::liberty::attribute $found direction {}]
    if {$direction ne "input"} {
        error "views: [ivdo::liberty::where $found]: $pin of $cell has direction '$direction', not input"
    }
    set capacitance [ivdo::liberty::attribute $found capacitance {}]
    if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $capacitance] || $capacitance <= 0} {
        error "views: [ivdo::liberty::where $found]: $pin of $cell has capacitance '$capacitance'"
    }
    if {[ivdo::liberty::groups $found timing] ne ""} {
        error "views: [ivdo::liberty::where $found]: $pin of $cell has a timing group"
    }

    foreach other [ivdo::liberty::pins $group] {
        foreach name {related_power_pin related_ground_pin related_pg_pin} {
            if {[ivdo::liberty::attribute $other $name {}] eq $pin} {
                error "views: [ivdo::liberty::where $other]: pin\
                    [lindex [ivdo::liberty::args $other] 0] has $name $pin"
            }
        }
    }
    return $capacitance
}

# the same of a Liberty file
proc ivdo::views::liberty {path cell pin} {
    return [liberty_input [ivdo::liberty::read $path] $cell $pin]
}

# ==========================================================================
#  LEF
# ==========================================================================

# words of a LEF file, # comments taken out
proc ivdo::views::lef_words {text} {
    regsub -all -line {#.*$} $text "" text
    return [regexp -all -inline {\S+} $text]
}

# PIN of MACRO in a LEF file as a dict: direction, use, ports (a list of
# the layers of each PORT)
proc ivdo::views::lef_pin {path macro pin} {
    set words [lef_words [slurp $path]]

    # the macro's words
    set first [lsearch -exact -start 0 $words MACRO]
    while {$first >= 0 && [lindex $words $first+1] ne $macro} {
        set first [lsearch -exact -start [expr {$first + 1}] $words MACRO]
    }
    if {$first < 0} {
        error "views: $path has no MACRO $macro"
    }
    set words [lrange $words $first+2 end]

    # the pin's words, up to END PIN
    set start -1
    set index 0
    foreach {word} $words {
        if {$word eq "END" && [lindex $words $index+1] eq $macro} {
            break
        }
        if {$word eq "PIN" && [lindex $words $index+1] eq $pin} {
            set start [expr {$index + 2}]
            break
        }
        incr index
    }
    if {$start < 0} {
        error "views: $path: MACRO $macro has no PIN $pin"
    }
    set pin_words {}
    set closed 0
    for {set index $start} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {$word eq "END" && [lindex $words $index+1] eq $pin} {
            set closed 1
            break
        }
        if {$word in {PIN MACRO}} {
            break
        }
        lappend pin_words $word
    }
    if {!$closed} {
        error "views: $path: PIN $pin of $macro is not closed by END $pin"
    }

    # statements: DIRECTION, USE, and the layers of each PORT
    set found [dict create direction {} use {} ports {}]
    set port {}
    set inside 0
    for {set index 0} {$index < [llength $pin_words]} {incr index} {
        set word [lindex $pin_words $index]
        switch -- $word {
            DIRECTION - USE {
                dict set found [string tolower $word] [lindex $pin_words $index+1]
            }
            PORT {
                set inside 1
                set port {}
            }
            LAYER {
                if {$inside} {
                    lappend port [lindex $pin_words $index+1]
                }
            }
            END {
                if {!$inside} {
                    error "views: $path: PIN $pin of $macro has an END outside a PORT"
                }
                dict lappend found ports $port
                set inside 0
            }
        }
    }
    if {$inside} {
        error "views: $path: a PORT of PIN $pin of $macro is not closed"
    }
    return $found
}

# PIN of MACRO is a signal input with every port shape on LAYER
proc ivdo::views::lef {path macro pin layer} {
    set found [lef_pin $path $macro $pin]
    if {[dict get $found direction] ne "INPUT"} {
        error "views: $path: PIN $pin of $macro has DIRECTION '[dict get $found direction]', not INPUT"
    }
    if {[dict get $found use] ne "SIGNAL"} {
        error "views: $path: PIN $pin of $macro has USE '[dict get $found use]', not SIGNAL"
    }
    if {[dict get $found ports] eq ""} {
        error "views: $path: PIN $pin of $macro has no PORT"
    }
    foreach port [dict get $found ports] {
        if {$port eq "" || [lsort -unique $port] ne [list $layer]} {
            error "views: $path: a PORT of PIN $pin of $macro lies on '$port', not $layer alone"
        }
    }
    return [dict get $found ports]
}

# ==========================================================================
#  Verilog
# ==========================================================================

# PIN is in the port list of MODULE and declared an input
proc ivdo::views::verilog {path module pin} {
    set text [slurp $path]
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all -line {//.*$} $text "" text
    if {![regexp "\\mmodule\\s+$module\\s*\\((\[^;\]*)\\)\\s*;(.*?)\\mendmodule\\M" $text - ports body]} {
        error "views: $path has no module $module with a port list"
    }
    set names {}
    foreach port [split $ports ,] {
        lappend names [lindex [regexp -all -inline {\S+} $port] end]
    }
    if {$pin ni $names} {
        error "views: $path: module $module has no port $pin (ports: $names)"
    }

    # an ANSI header or a declaration in the body
    set inputs {}
    foreach port [split $ports ,] {
        if {[regexp {^\s*input\M} $port]} {
            lappend inputs [lindex [regexp -all -inline {\S+} $port] end]
        }
    }
    foreach {- list} [regexp -all -inline {\minput\M((?:\s+wire)?[^;]*);} $body] {
        foreach name [split $list ,] {
            lappend inputs [lindex [regexp -all -inline {\S+} $name] end]
        }
    }
    if {$pin ni $inputs} {
        error "views: $path: port $pin of module $module is not an input"
    }
    return $pin
}

# ==========================================================================
#  Cases
# ==========================================================================

proc good_library {} {
    return [ivdo::liberty::read [file join $::cases views_good.lib]]
}

# good case with one edit, as a library node
proc edited_library {from to} {
    set text [ivdo::views::slurp [file join $::cases views_good.lib]]
    set edited [string map [list $from $to] $text]
    if {$edited eq $text} {
        error "edit '$from' changes nothing"
    }
    return [lindex [ivdo::liberty::parse $edited] 0]
}

test views-liberty-good {VREF as a pin with its capacitance} -body {
    ivdo::views::liberty [file join $cases views_good.lib] $cell $pin
} -result 0.006

test views-liberty-pg-pin {VREF as a pg_pin fails} -body {
    ivdo::views::liberty [file join $cases views_vref_pg.lib] $cell $pin
} -returnCodes error -match glob -result {*VREF of ivdo__dfd_or8_1 is a pg_pin}

test views-liberty-voltage-map {a voltage_map of VREF fails} -body {
    ivdo::views::liberty_input [edited_library "voltage_map (VGND, 0);" \
        "voltage_map (VGND, 0);\n  voltage_map (VREF, 1.1);"] $cell $pin
} -returnCodes error -match glob -result {*VREF has a voltage_map}

test views-liberty-output {VREF with direction output fails} -body {
    ivdo::views::liberty_input [edited_library \
        "direction : input;\n      capacitance : 0.006;" \
        "direction : output;\n      capacitance : 0.006;"] $cell $pin
} -returnCodes error -match glob -result {*VREF of ivdo__dfd_or8_1 has direction 'output', not input}

test views-liberty-no-capacitance {VREF without a capacitance fails} -body {
    ivdo::views::liberty_input [edited_library "capacitance : 0.006;" ""] $cell $pin
} -returnCodes error -match glob -result {*VREF of ivdo__dfd_or8_1 has capacitance ''}

test views-liberty-zero-capacitance {VREF with a capacitance of 0 fails} -body {
    ivdo::views::liberty_input [edited_library "capacitance : 0.006;" "capacitance : 0;"] $cell $pin
} -returnCodes error -match glob -result {*VREF of ivdo__dfd_or8_1 has capacitance '0'}

test views-liberty-timing {VREF with a timing group fails} -body {
    ivdo::views::liberty_input [edited_library "capacitance : 0.006;" \
        "capacitance : 0.006;\n      timing () { related_pin : \"CLK\"; timing_type : setup_rising; }"] \
        $cell $pin
} -returnCodes error -match glob -result {*VREF of ivdo__dfd_or8_1 has a timing group}

test views-liberty-related {a pin whose related power pin is VREF fails} -body {
    ivdo::views::liberty_input [edited_library \
        "function : \"CLK&A0\";\n      related_power_pin : VPWR;" \
        "function : \"CLK&A0\";\n      related_power_pin : VREF;"] $cell $pin
} -returnCodes error -match glob -result {*pin X has related_power_pin VREF}

test views-liberty-no-pin {a cell without VREF fails} -body {
    ivdo::views::liberty_input [edited_library "pin (VREF)" "pin (VREG)"] $cell $pin
} -returnCodes error -match glob -result {*has no pin VREF}

test views-liberty-no-cell {a library without the cell fails} -body {
    ivdo::views::liberty_input [good_library] ivdo__fd_or8_1 $pin
} -returnCodes error -match glob -result {*no cell ivdo__fd_or8_1}

test views-liberty-garbled {a garbled Liberty fails} -body {
    ivdo::views::liberty [file join $cases lib_garbled.lib] $cell $pin
} -returnCodes error -match glob -result {liberty: *lib_garbled.lib:*}

test views-liberty-missing {a missing Liberty fails} -body {
    ivdo::views::liberty [file join $cases views_absent.lib] $cell $pin
} -returnCodes error -match glob -result {*views_absent.lib: no such file}

test views-lef-good {VREF on met2 as a signal input} -body {
    ivdo::views::lef [file join $cases views_good.lef] $cell $pin $layer
} -result met2

test views-lef-power {VREF with USE POWER fails} -body {
    ivdo::views::lef [file join $cases views_vref_power.lef] $cell $pin $layer
} -returnCodes error -match glob -result {*PIN VREF of ivdo__dfd_or8_1 has USE 'POWER', not SIGNAL}

test views-lef-met1 {VREF on met1 fails} -body {
    ivdo::views::lef [file join $cases views_vref_met1.lef] $cell $pin $layer
} -returnCodes error -match glob -result {*a PORT of PIN VREF of ivdo__dfd_or8_1 lies on 'met1', not met2 alone}

test views-lef-unclosed {a VREF pin never closed fails} -body {
    ivdo::views::lef [file join $cases views_unclosed.lef] $cell $pin $layer
} -returnCodes error -match glob -result {*PIN VREF of ivdo__dfd_or8_1 is not closed by END VREF}

test views-lef-other-pin {a signal input on li1 is no met2 pin} -body {
    ivdo::views::lef [file join $cases views_good.lef] $cell A0 $layer
} -returnCodes error -match glob -result {*a PORT of PIN A0 of ivdo__dfd_or8_1 lies on 'li1', not met2 alone}

test views-lef-no-pin {a macro without the pin fails} -body {
    ivdo::views::lef [file join $cases views_good.lef] $cell VREG $layer
} -returnCodes error -match glob -result {*MACRO ivdo__dfd_or8_1 has no PIN VREG}

test views-lef-no-macro {a LEF without the macro fails} -body {
    ivdo::views::lef [file join $cases views_good.lef] ivdo__fd_or8_1 $pin $layer
} -returnCodes error -match glob -result {*has no MACRO ivdo__fd_or8_1}

test views-lef-missing {a missing LEF fails} -body {
    ivdo::views::lef [file join $cases views_absent.lef] $cell $pin $layer
} -returnCodes error -match glob -result {*views_absent.lef: no such file}

test views-verilog-good {VREF as an input port} -body {
    ivdo::views::verilog [file join $cases views_good.v] $cell $pin
} -result VREF

test views-verilog-no-vref {a model without VREF fails} -body {
    ivdo::views::verilog [file join $cases views_no_vref.v] $cell $pin
} -returnCodes error -match glob -result {*module ivdo__dfd_or8_1 has no port VREF*}

test views-verilog-output {VREF declared an output fails} -setup {
    set path [file join $root build test views output.v]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle [string map {"input  VREF;" "output VREF;"} \
        [ivdo::views::slurp [file join $cases views_good.v]]]
    close $handle
} -body {
    ivdo::views::verilog $path $cell $pin
} -returnCodes error -match glob -result {*port VREF of module ivdo__dfd_or8_1 is not an input}

test views-verilog-no-module {a file without the module fails} -body {
    ivdo::views::verilog [file join $cases views_good.v] ivdo__fd_or8_1 $pin
} -returnCodes error -match glob -result {*has no module ivdo__fd_or8_1 with a port list}

test views-verilog-missing {a missing model fails} -body {
    ivdo::views::verilog [file join $cases views_absent.v] $cell $pin
} -returnCodes error -match glob -result {*views_absent.v: no such file}

# ==========================================================================
#  Committed views
# ==========================================================================
# These fail until the dfd cell's Liberty, LEF and model are committed.

test views-committed-liberty {VREF is a signal input in every committed Liberty} -body {
    set files [lsort [glob -nocomplain -directory [file join $root lib] *.lib]]
    if {$files eq ""} {
        error "views: no Liberty in lib/"
    }
    set found {}
    foreach path $files {
        ivdo::views::liberty $path $cell $pin
        lappend found [file tail $path]
    }
    llength $found
} -result 3

test views-committed-lef {VREF is a met2 signal input in the committed LEF} -body {
    ivdo::views::lef [file join $root lef $cell.lef] $cell $pin $layer
} -result met2

test views-committed-verilog {VREF is an input of the committed model} -body {
    ivdo::views::verilog [file join $root cells $cell.v] $cell $pin
} -result VREF

cleanupTests
