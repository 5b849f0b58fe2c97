# ==========================================================================
#  cells.tcl -- what the characteriser needs to know of each cell
# ==========================================================================
# Bias values are expressions of vdd. Leakage states list the pins that
# are high; every other input is low. Start values seed the operating
# point of a state that has two (the kept dynamic node).
#
# Settle, where given, sets the output's settling time after an arc's edge
# as a least time in s, a time per farad of load and, optionally, a time
# per farad of load and second of input ramp, in place of the deck's
# defaults.
#
# Pin side, where given, is the state in which a data input's energy is
# taken: precharge (the default, every other input low and CLK low) or
# evaluated (CLK high and another data input high, X held high), for a
# cell whose protocol forbids an input high while CLK is low.
#
# Held pins are signal inputs at a fixed voltage, in volts and not scaled
# by vdd, such as a dfd cell's VREF. Every run drives them at that voltage,
# Liberty writes them as input pins with a capacitance and no arc, and
# they enter no function, condition or leakage state. They are no supply.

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

    # KG starts at VREF, so that the state with CLK high and every input
    # low keeps DYN high and X low; without it ngspice finds X high there.
    # With CLK low and an input high the cell draws a static current
    # through MPRE, the leg and M2, 236 uW at tt, by design; the protocol
    # keeps inputs low while CLK is low, so that state is no leakage state
    # and no data input's energy is taken in it.
    #
    # VREF's capacitance is taken in precharge with every input low, where
    # MKGR and M4X with M4 join KG to VREF, so that VREF carries KG, MN's
    # gate and M3's drain. An AC run of the schematic at tt_025C_1v80 put
    # 6.07 fF on VREF there, 5.83 fF with A0 high, 5.28 fF with CLK high
    # and 0.38 fF after an evaluation.
    #
    # X settles slowly: MN holds X until FOOT turns KG low, and MP then
    # charges the load from a DYN that the diode footer keeps near 0.6 V,
    # against the DYN keeper while X is low. A slow input edge leaves the
    # two near balance for longer. On the extracted cell at ss_100C_1v60,
    # X reaches 99 % of VDD 29 ns after A0 starts to rise with a 58 ps
    # ramp and 167.6 fF, 134 ns after it with a 2.5 ns ramp (the grid's
    # 1.5 ns transition) and 36 ns after it with that ramp and 39.2 fF
    # (run P1 of the datasheet, section 6.6). The cell settles 3 ns plus
    # 300 ps a femtofarad plus 360 ps a femtofarad for each ns of ramp,
    # 1.5 times each of these or more.
    dict set table ivdo__dfd_or8_1 {
        output     X
        function   "CLK&(A0|A1|A2|A3|A4|A5|A6|A7)"
        clock      CLK
        data       {A0 A1 A2 A3 A4 A5 A6 A7}
        precharge  "!CLK"
        bias       {VPWR vdd  VPB vdd  VGND 0  VNB 0}
        held       {VREF 1.1}
        start      {dyn vdd  kg 1.1}
        settle     {least 3e-9  per_farad 3e5  per_farad_ramp 3.6e14}
        pin_side   evaluated
        leakage    {
            {CLK}
            {}
            {CLK A0}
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
    if {[dict exists $description settle]} {
        set settle [dict get $description settle]
        if {[llength $settle] % 2 || [lsort [dict keys $settle]] ni {{least per_farad} {least per_farad per_farad_ramp}}} {
            error "cells: settle of $cell is '$settle', not least, per_farad and per_farad_ramp"
        }
        dict for {key value} $settle {
            if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
                error "cells: settle $key of $cell is '$value', not a positive number"
            }
        }
    }
    if {[dict exists $description pin_side]} {
        set side [dict get $description pin_side]
        if {$side ni {precharge evaluated}} {
            error "cells: pin_side of $cell is '$side', not precharge or evaluated"
        }
        if {$side eq "evaluated" && [llength [dict get $description data]] < 2} {
            error "cells: pin_side evaluated of $cell needs two data inputs"
        }
    }
    if {[dict exists $description held]} {
        dict for {pin value} [dict get $description held] {
            if {$pin in $inputs || $pin eq [dict get $description output]
                    || [dict exists $description bias $pin]} {
                error "cells: held pin $pin of $cell is also an input, the output or a bias pin"
            }
            if {![regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
                error "cells: held pin $pin of $cell is at '$value', not a voltage in volts"
            }
        }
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

# own settling of the output as {least S per_farad S/F}, or none
proc ivdo::char::cells::settle {cell} {
    set description [get $cell]
    if {![dict exists $description settle]} {
        return {}
    }
    return [dict get $description settle]
}

# inputs held high while a pin's own energy is taken: none for the clock
# or in precharge; in evaluation the clock and the first other data input
proc ivdo::char::cells::pin_high {cell pin} {
    set description [get $cell]
    set clock [dict get $description clock]
    if {$pin eq $clock || ![dict exists $description pin_side]
            || [dict get $description pin_side] eq "precharge"} {
        return {}
    }
    foreach other [dict get $description data] {
        if {$other ne $pin} {
            return [list $clock $other]
        }
    }
}

# held pin voltages in volts; none for most cells
proc ivdo::char::cells::held {cell} {
    set description [get $cell]
    if {![dict exists $description held]} {
        return {}
    }
    return [dict get $description held]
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
