# ==========================================================================
#  cells.tcl -- what the characteriser needs to know of each cell
# ==========================================================================
# Bias values are expressions of vdd. Leakage states list the pins that
# are high; every other input is low. Start values seed the operating
# point of a state that has two (the kept dynamic node).

namespace eval ivdo::char::cells {
    variable table [dict create]

    dict set table ivdo__fd_or8_1 {
        output     X
        function   "CLK&(A0|A1|A2|A3|A4|A5|A6|A7)"
        clock      CLK
        data       {A0 A1 A2 A3 A4 A5 A6 A7}
        precharge  "!CLK"
        bias       {VPWR vdd  VPB vdd  VGND 0  VNB 0}
        start      {dyn vdd}
        leakage    {
            {CLK}
            {}
            {CLK A0}
            {A0}
        }
    }
}

# names of the described cells
proc ivdo::char::cells::names {} {
    variable table
    return [dict keys $table]
}

# one cell's description, checked
proc ivdo::char::cells::get {cell} {
    variable table
    if {![dict exists $table $cell]} {
        error "cells: no description of cell '$cell' (described: [names])"
    }
    set description [dict get $table $cell]
    foreach key {output function clock data precharge bias start leakage} {
        if {![dict exists $description $key]} {
            error "cells: description of $cell has no '$key'"
        }
    }
    set inputs [concat [list [dict get $description clock]] [dict get $description data]]
    foreach state [dict get $description leakage] {
        foreach pin $state {
            if {$pin ni $inputs} {
                error "cells: leakage state of $cell names '$pin', which is no input"
            }
        }
    }
    if {[dict get $description precharge] ne "![dict get $description clock]"} {
        error "cells: $cell precharges on '[dict get $description precharge]'; only the clock low is handled"
    }
    return $description
}

# inputs, the clock first
proc ivdo::char::cells::inputs {cell} {
    set description [get $cell]
    return [concat [list [dict get $description clock]] [dict get $description data]]
}

# a voltage given as an expression of vdd
proc ivdo::char::cells::volts {cell what value vdd} {
    set text [string map [list vdd ($vdd)] $value]
    if {[regexp {[^-+*/(). 0-9eE]} $text] || [catch {expr "double($text)"} volts]} {
        error "cells: $what of $cell, '$value', is no expression of vdd"
    }
    return $volts
}

# bias pin voltages at a supply vdd
proc ivdo::char::cells::bias {cell vdd} {
    set voltages [dict create]
    dict for {pin value} [dict get [get $cell] bias] {
        dict set voltages $pin [volts $cell "bias of pin $pin" $value $vdd]
    }
    return $voltages
}

# Liberty condition of a state: every input named but the excluded one
proc ivdo::char::cells::when {cell high {excluded {}}} {
    set terms {}
    foreach pin [inputs $cell] {
        if {$pin eq $excluded} continue
        lappend terms [expr {$pin in $high ? $pin : "!$pin"}]
    }
    return [join $terms &]
}
