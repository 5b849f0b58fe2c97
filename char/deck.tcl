# ==========================================================================
#  deck.tcl -- ngspice decks of the characterisation runs
# ==========================================================================
# One deck holds many points, each a transient of its own in the control
# block. Inputs are straight ramps from rail to rail; a grid transition
# is the 20 % to 80 % time of that ramp.

source [file join [file dirname [file normalize [info script]]] grid.tcl]
source [file join [file dirname [file normalize [info script]]] cells.tcl]
source [file join [file dirname [file normalize [info script]]] .. sim corners.tcl]

namespace eval ivdo::char::deck {
    # times in s
    variable start      0.2e-9
    variable clock_ramp [expr {0.035e-9 / 0.6}]
    variable settle     1.0e-9
    variable step_least 5e-12

    # settling time per farad of load (40 ps a femtofarad), about five
    # output time constants at the slowest corner; a cell's description
    # may set its own with settle
    variable per_farad  4e4
    variable guard      10e-12

    # output edge expected at a load: 50 ps, plus 12 ps a femtofarad
    variable edge_least    50e-12
    variable edge_per_farad 1.2e4
    variable steps_per_edge 40

    # Held pin capacitance: a step of 100 mV about the held voltage, each
    # way, settled 3 ns. A dfd cell's KG follows VREF through MKGR and
    # through M4X and M4 in series, slower than an input's gates.
    variable held_step   0.1
    variable held_ramp   50e-12
    variable held_settle 3e-9
}

# ports of the first .subckt line of a netlist
proc ivdo::char::deck::ports {netlist cell} {
    if {![file readable $netlist]} {
        error "deck: netlist $netlist not found; run signoff extract signoff/ivdo.toml $cell"
    }
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt *" $line]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[lindex $fields 1] ne $cell} {
                error "deck: $netlist holds subcircuit '[lindex $fields 1]', not $cell"
            }
            return [lrange $fields 2 end]
        }
    }
    error "deck: $netlist has no .subckt line"
}

# pwl vector of a pin that starts at a level, then ramps at each edge,
# given as {time ramp level}
proc ivdo::char::deck::wave {level edges} {
    set points [list 0 $level]
    foreach edge $edges {
        lassign $edge time ramp next
        lappend points [format %.6g $time] $level [format %.6g [expr {$time + $ramp}]] $next
        set level $next
    }
    lappend points 1 $level
    return $points
}

# header: models, netlist, sources and load
proc ivdo::char::deck::header {cell corner netlist title} {
    set description [ivdo::char::cells::get $cell]
    set vdd   [ivdo::corners::field $corner vdd]
    set ports [ports $netlist $cell]
    set bias  [ivdo::char::cells::bias $cell $vdd]
    set held  [ivdo::char::cells::held $cell]
    set output [dict get $description output]
    set inputs [ivdo::char::cells::inputs $cell]

    foreach pin [concat $inputs [list $output] [dict keys $bias] [dict keys $held]] {
        if {$pin ni $ports} {
            error "deck: $netlist has no port $pin of $cell (ports: $ports)"
        }
    }
    foreach port $ports {
        if {$port ni $inputs && $port ne $output && ![dict exists $bias $port]
                && ![dict exists $held $port]} {
            error "deck: port $port of $cell is neither input, output, bias nor held"
        }
    }
    dict for {pin volts} $held {
        if {$volts > $vdd} {
            error "deck: held pin $pin of $cell at $volts V lies above vdd, $vdd V, at $corner"
        }
    }

    set lines [list "* $cell at $corner: $title"]
    lappend lines {*}[ivdo::corners::deck_lines $corner]
    lappend lines ".include [file normalize $netlist]" ""
    lappend lines "xdut $ports $cell"
    dict for {pin volts} $bias {
        lappend lines "v_$pin $pin 0 [format %.6g $volts]"
    }
    foreach pin $inputs {
        lappend lines "v_$pin $pin 0 pwl(0 0 1 0)"
    }
    dict for {pin volts} $held {
        lappend lines "v_$pin $pin 0 [held_wave $volts]"
    }
    lappend lines "c_load $output 0 1f"
    dict for {node value} [dict get $description start] {
        set volts [ivdo::char::cells::volts $cell "start of node $node" $value $vdd]
        lappend lines ".nodeset v(xdut.$node)=[format %.6g $volts]"
    }
    lappend lines ".option method=gear reltol=1e-4 noinit"
    return $lines
}

# constant pwl source of a held pin, which its capacitance point alters
proc ivdo::char::deck::held_wave {volts} {
    set level [format %.6g $volts]
    return "pwl(0 $level 1 $level)"
}

# Power terms of the bias pins that are not at ground, then of the held
# pins. A held pin such as VREF feeds part of the cell, so its power is
# the cell's as well.
proc ivdo::char::deck::supply_terms {cell vdd} {
    set terms {}
    dict for {pin volts} [ivdo::char::cells::bias $cell $vdd] {
        if {$volts != 0} {
            lappend terms "[format %.6g $volts]*i(v_$pin)"
        }
    }
    dict for {pin volts} [ivdo::char::cells::held $cell] {
        if {$volts != 0} {
            lappend terms "[format %.6g $volts]*i(v_$pin)"
        }
    }
    return $terms
}

# supply power drawn by the cell
proc ivdo::char::deck::supply_power {cell vdd} {
    return "-([join [supply_terms $cell $vdd] { + }])"
}

# Largest time step of a point: a fortieth of the faster of the input
# ramp and the output edge, never under 5 ps. Against a fixed 5 ps step
# this moved no fd_or8 table entry at tt by more than 0.4 %, and it saves
# the steps of long settling at large loads and slow ramps.
proc ivdo::char::deck::step {ramp {load {}}} {
    variable step_least
    variable edge_least
    variable edge_per_farad
    variable steps_per_edge
    set fastest $ramp
    if {$load ne ""} {
        set fastest [expr {min($ramp, $edge_least + $edge_per_farad * $load * 1e-12)}]
    }
    return [format %.4g [expr {max($step_least, $fastest / $steps_per_edge)}]]
}

# settling time of a cell's output for a load in pF
proc ivdo::char::deck::tail {cell load ramp} {
    variable settle
    variable per_farad
    set own [ivdo::char::cells::settle $cell]
    set least [expr {$own eq "" ? $settle : [dict get $own least]}]
    set slope [expr {$own eq "" ? $per_farad : [dict get $own per_farad]}]
    set skew  [expr {$own ne "" && [dict exists $own per_farad_ramp] ? [dict get $own per_farad_ramp] : 0}]
    return [expr {$least + ($slope + $skew * $ramp) * $load * 1e-12 + 2 * $ramp}]
}

# Control lines of one timing arc point. The point is a dict with keys
# id pin edge transition load high. The edge is the input's; the output
# moves the same way (positive unate, or the clock's own edge).
proc ivdo::char::deck::arc {cell corner point} {
    variable start
    variable clock_ramp
    variable settle
    variable guard
    set description [ivdo::char::cells::get $cell]
    set vdd    [ivdo::corners::field $corner vdd]
    set clock  [dict get $description clock]
    set output [dict get $description output]
    dict with point {}
    ivdo::char::grid::transition $transition
    ivdo::char::grid::load $load
    set ramp [ivdo::char::grid::ramp [expr {$transition * 1e-9}]]

    # input waves
    set waves [dict create]
    foreach name [ivdo::char::cells::inputs $cell] {
        dict set waves $name [wave [expr {$name in $high ? $vdd : 0}] {}]
    }
    if {$pin eq $clock && $edge eq "rise"} {
        set edge_at $start
        dict set waves $clock [wave 0 [list [list $edge_at $ramp $vdd]]]
    } elseif {$pin eq $clock} {
        set edge_at [expr {$start + $clock_ramp + [tail $cell $load 0]}]
        dict set waves $clock [wave 0 [list \
            [list $start $clock_ramp $vdd] [list $edge_at $ramp 0]]]
    } elseif {$edge eq "rise"} {
        set edge_at [expr {$start + $clock_ramp + $settle}]
        dict set waves $clock [wave 0 [list [list $start $clock_ramp $vdd]]]
        dict set waves $pin [wave 0 [list [list $edge_at $ramp $vdd]]]
    } else {
        error "deck: no $edge arc from data pin $pin"
    }
    set stop [expr {$edge_at + $ramp + [tail $cell $load $ramp]}]

    # thresholds
    set half [format %.6g [expr {$vdd / 2}]]
    set low  [format %.6g [expr {0.2 * $vdd}]]
    set high_level [format %.6g [expr {0.8 * $vdd}]]
    set from [format %.6g [expr {$edge_at - $guard}]]
    # static power before the edge and of the state it settles in: the
    # baselines of the window (ivdo::char::points::edge_energy)
    set quiet   [format %.6g [expr {$edge_at - 5 * $guard}]]
    set settled [format %.6g [expr {$stop - $guard}]]
    set td [format %.6g $edge_at]
    if {$edge eq "rise"} {
        set slew "trig v($output) val=$low rise=1 td=$td targ v($output) val=$high_level rise=1 td=$td"
    } else {
        set slew "trig v($output) val=$high_level fall=1 td=$td targ v($output) val=$low fall=1 td=$td"
    }

    set lines {}
    dict for {name points} $waves {
        lappend lines "alter @v_$name\[pwl\] = \[ $points \]"
    }
    lappend lines \
        "alter c_load = [format %.6g [expr {$load * 1e-12}]]" \
        "tran 1e-12 [format %.6g $stop] 0 [step $ramp $load]" \
        "let supply = [supply_power $cell $vdd]" \
        "meas tran ${id}_d trig v($pin) val=$half $edge=1 td=$td targ v($output) val=$half $edge=1 td=$td" \
        "meas tran ${id}_s $slew" \
        "meas tran ${id}_e integ supply from=$from to=[format %.6g $stop]" \
        "meas tran ${id}_wb find supply at=$quiet" \
        "meas tran ${id}_w find supply at=$settled" \
        "destroy all"
    return [dict create lines $lines \
        expected [list ${id}_d ${id}_s ${id}_e ${id}_wb ${id}_w] \
        window [expr {$stop - $edge_at + $guard}] ramp $ramp]
}

# Control lines of one input pin point: a rise and a fall with the output
# held, for the pin's charge and the supply energy of each edge.
proc ivdo::char::deck::pin {cell corner point} {
    variable start
    variable settle
    variable guard
    set vdd [ivdo::corners::field $corner vdd]
    dict with point {}
    ivdo::char::grid::transition $transition
    set ramp [ivdo::char::grid::ramp [expr {$transition * 1e-9}]]

    set rise_at $start
    set fall_at [expr {$rise_at + $ramp + $settle}]
    set stop    [expr {$fall_at + $ramp + $settle}]

    set lines {}
    foreach name [ivdo::char::cells::inputs $cell] {
        if {$name eq $pin} {
            set points [wave 0 [list [list $rise_at $ramp $vdd] [list $fall_at $ramp 0]]]
        } else {
            set points [wave [expr {$name in $high ? $vdd : 0}] {}]
        }
        lappend lines "alter @v_$name\[pwl\] = \[ $points \]"
    }
    set edges [list \
        [format %.6g [expr {$rise_at - $guard}]] \
        [format %.6g [expr {$fall_at - $guard}]] \
        [format %.6g $stop]]
    lassign $edges first second third
    lappend lines \
        "tran 1e-12 [format %.6g $stop] 0 [step $ramp]" \
        "let supply = [supply_power $cell $vdd]" \
        "meas tran ${id}_qr integ i(v_$pin) from=$first to=$second" \
        "meas tran ${id}_qf integ i(v_$pin) from=$second to=$third" \
        "meas tran ${id}_er integ supply from=$first to=$second" \
        "meas tran ${id}_ef integ supply from=$second to=$third" \
        "meas tran ${id}_w0 find supply at=[format %.6g [expr {$rise_at - 5 * $guard}]]" \
        "meas tran ${id}_wr find supply at=[format %.6g [expr {$fall_at - 5 * $guard}]]" \
        "meas tran ${id}_wf find supply at=[format %.6g [expr {$stop - $guard}]]" \
        "destroy all"
    return [dict create lines $lines ramp $ramp \
        expected [list ${id}_qr ${id}_qf ${id}_er ${id}_ef ${id}_w0 ${id}_wr ${id}_wf] \
        rise_window [expr {$second - $first}] fall_window [expr {$third - $second}]]
}

# Control lines of one held pin point: a step of held_step up about the
# held voltage and back, in precharge with every input low, for the
# charge of each step. The pin's source returns to its constant at the
# end, since the points after it do not alter it.
proc ivdo::char::deck::held {cell corner point} {
    variable start
    variable guard
    variable held_step
    variable held_ramp
    variable held_settle
    dict with point {}
    set volts [dict get [ivdo::char::cells::held $cell] $pin]
    set low   [expr {$volts - $held_step / 2}]
    set high  [expr {$volts + $held_step / 2}]

    set rise_at $start
    set fall_at [expr {$rise_at + $held_ramp + $held_settle}]
    set stop    [expr {$fall_at + $held_ramp + $held_settle}]

    set lines {}
    foreach name [ivdo::char::cells::inputs $cell] {
        lappend lines "alter @v_$name\[pwl\] = \[ [wave 0 {}] \]"
    }
    set points [wave $low [list [list $rise_at $held_ramp $high] [list $fall_at $held_ramp $low]]]
    lappend lines "alter @v_$pin\[pwl\] = \[ $points \]"
    set first  [format %.6g [expr {$rise_at - $guard}]]
    set second [format %.6g [expr {$fall_at - $guard}]]
    lappend lines \
        "tran 1e-12 [format %.6g $stop] 0 [step $held_ramp]" \
        "meas tran ${id}_qr integ i(v_$pin) from=$first to=$second" \
        "meas tran ${id}_qf integ i(v_$pin) from=$second to=[format %.6g $stop]" \
        "destroy all" \
        "alter @v_$pin\[pwl\] = \[ [wave $volts {}] \]"
    return [dict create lines $lines expected [list ${id}_qr ${id}_qf] step $held_step]
}

# Control lines of the leakage states: operating points at a gmin of
# 1e-15 S, power from every source. They come last in a deck, because
# the gmin stays set.
proc ivdo::char::deck::leakage {cell corner} {
    set vdd [ivdo::corners::field $corner vdd]

    set lines [list "option gmin=1e-15"]
    set expected {}
    set index 0
    foreach state [dict get [ivdo::char::cells::get $cell] leakage] {
        set terms [supply_terms $cell $vdd]
        foreach pin [ivdo::char::cells::inputs $cell] {
            set level [expr {$pin in $state ? $vdd : 0}]
            lappend lines "alter @v_$pin\[pwl\] = \[ 0 $level 1 $level \]"
            if {$level != 0} {
                lappend terms "$level*i(v_$pin)"
            }
        }
        lappend lines "op" "let leak_$index = -([join $terms { + }])" "print leak_$index" "destroy all"
        lappend expected leak_$index
        incr index
    }
    return [dict create lines $lines expected $expected]
}

# whole batch deck from control blocks
proc ivdo::char::deck::assemble {header blocks} {
    set lines [concat $header [list "" ".control"]]
    foreach block $blocks {
        lappend lines {*}[dict get $block lines]
    }
    lappend lines "quit" ".endc" ".end" ""
    return [join $lines \n]
}

# circuit of a session, without control lines
proc ivdo::char::deck::circuit {header} {
    return [join [concat $header [list ".end" ""]] \n]
}

# command script that a session sources
proc ivdo::char::deck::script {blocks} {
    set lines [list "*ng_script" ".control"]
    foreach block $blocks {
        lappend lines {*}[dict get $block lines]
    }
    lappend lines ".endc" ""
    return [join $lines \n]
}
