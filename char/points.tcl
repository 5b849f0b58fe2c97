# ==========================================================================
#  points.tcl -- which points each run simulates, and what they give
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval ivdo::char::points {}

# Side states of the clock arcs: each data input alone, then all of them.
proc ivdo::char::points::side_states {cell} {
    set data [dict get [ivdo::char::cells::get $cell] data]
    set states {}
    foreach pin $data {
        lappend states [list $pin]
    }
    if {[llength $data] > 1} {
        lappend states $data
    }
    return $states
}

# state with the greatest delay; the first of equals wins
proc ivdo::char::points::slowest {states delays} {
    if {[llength $states] == 0 || [llength $states] != [llength $delays]} {
        error "points: [llength $states] side states against [llength $delays] delays"
    }
    set best -1
    foreach state $states delay $delays {
        if {![ivdo::ngspice::finite $delay]} {
            error "points: delay '$delay' of side state {$state} is not a number"
        }
        if {$best < 0 || $delay > $worst} {
            set best  [lsearch -exact $states $state]
            set worst $delay
        }
    }
    return [lindex $states $best]
}

# script of the side-state comparison at the middle grid point
proc ivdo::char::points::pick_script {cell corner} {
    set middle     $ivdo::char::grid::middle
    set transition [lindex $ivdo::char::grid::transitions $middle]
    set load       [lindex $ivdo::char::grid::loads $middle]
    set clock      [dict get [ivdo::char::cells::get $cell] clock]

    set blocks {}
    set expected {}
    set index 0
    foreach edge {rise fall} {
        foreach state [side_states $cell] {
            set point [dict create id p$index pin $clock edge $edge \
                transition $transition load $load high $state]
            set block [ivdo::char::deck::arc $cell $corner $point]
            lappend blocks $block
            lappend expected {*}[dict get $block expected]
            incr index
        }
    }
    return [list [ivdo::char::deck::script $blocks] $expected]
}

# slowest side state of each clock edge from the comparison's measures
proc ivdo::char::points::picked {cell measures} {
    set states [side_states $cell]
    set picked [dict create]
    set index 0
    foreach edge {rise fall} {
        set delays {}
        foreach state $states {
            lappend delays [value $measures p${index}_d]
            incr index
        }
        dict set picked $edge [slowest $states $delays]
    }
    return $picked
}

# Every point of the sweep: the arcs over the grid and the input pins over
# the transitions. Returns {script expected plan}, where the plan says
# which measures make which figure.
proc ivdo::char::points::sweep_script {cell corner picked} {
    set description [ivdo::char::cells::get $cell]
    set clock [dict get $description clock]
    set data  [dict get $description data]

    # arcs: data inputs rise with the clock high, then the clock's edges
    set arcs {}
    foreach pin $data {
        lappend arcs [list $pin rise combinational {}]
    }
    lappend arcs [list $clock rise rising_edge [dict get $picked rise]]
    lappend arcs [list $clock fall falling_edge [dict get $picked fall]]

    set blocks {}
    set expected {}
    set plan [dict create arcs {} pins {}]
    set index 0
    foreach arc $arcs {
        lassign $arc pin edge type high
        set ids {}
        foreach transition $ivdo::char::grid::transitions {
            set row {}
            foreach load $ivdo::char::grid::loads {
                set point [dict create id a$index pin $pin edge $edge \
                    transition $transition load $load high $high]
                set block [ivdo::char::deck::arc $cell $corner $point]
                lappend blocks $block
                lappend expected {*}[dict get $block expected]
                lappend row [list a$index [dict get $block window] [dict get $block ramp]]
                incr index
            }
            lappend ids $row
        }
        dict lappend plan arcs [dict create pin $pin edge $edge type $type side $high points $ids]
    }

    # input pins with the output held: the clock with every input low;
    # data inputs in precharge, or in evaluation beside another input high
    set index 0
    dict set plan sides {}
    foreach pin [ivdo::char::cells::inputs $cell] {
        set high [ivdo::char::cells::pin_high $cell $pin]
        set ids {}
        foreach transition $ivdo::char::grid::transitions {
            set point [dict create id i$index pin $pin transition $transition high $high]
            set block [ivdo::char::deck::pin $cell $corner $point]
            lappend blocks $block
            lappend expected {*}[dict get $block expected]
            lappend ids [list i$index [dict get $block rise_window] [dict get $block fall_window] \
                [dict get $block ramp]]
            incr index
        }
        dict set plan pins $pin $ids
        dict set plan sides $pin $high
    }

    # held pins, each a step about its voltage
    dict set plan held {}
    set index 0
    foreach pin [dict keys [ivdo::char::cells::held $cell]] {
        set block [ivdo::char::deck::held $cell $corner [dict create id h$index pin $pin]]
        lappend blocks $block
        lappend expected {*}[dict get $block expected]
        dict set plan held $pin [list h$index [dict get $block step]]
        incr index
    }

    return [list [ivdo::char::deck::script $blocks] $expected $plan]
}

# one measure, which must be a number
proc ivdo::char::points::value {measures name} {
    if {![dict exists $measures $name]} {
        error "points: measure $name missing from the run"
    }
    set value [dict get $measures $name]
    if {![ivdo::ngspice::finite $value]} {
        error "points: measure $name is '$value', not a number"
    }
    return $value
}

# Capacitance of a held pin in pF from the charges of its two steps, as
# {rise fall mean}. A static current of the pin adds to one step what it
# takes from the other, so the mean keeps only its change over the step.
proc ivdo::char::points::held_capacitance {cell pin measures id step} {
    set rise [expr {-[value $measures ${id}_qr] / $step * 1e12}]
    set fall [expr {[value $measures ${id}_qf] / $step * 1e12}]
    foreach capacitance [list $rise $fall] {
        if {$capacitance <= 0} {
            error "points: capacitance of $cell held pin $pin is $capacitance pF"
        }
    }
    return [list $rise $fall [expr {($rise + $fall) / 2}]]
}

# Energy of one edge in J: the supply's integral over a window that opens
# a guard before the input's ramp, less the static power before the ramp
# over the guard, the lesser static power of the two states over the ramp,
# and that of the state it settles in for the rest. A state with a large
# static current, a dfd cell's input high with CLK low, then adds no
# negative share while its current builds up or dies away in the ramp.
proc ivdo::char::points::edge_energy {integral window ramp before after} {
    set guard $ivdo::char::deck::guard
    foreach {name value} [list window $window ramp $ramp] {
        if {![string is double -strict $value] || $value <= 0} {
            error "points: edge $name '$value' is not a positive time"
        }
    }
    if {$window < $guard + $ramp - 1e-18} {
        error "points: edge window $window s is shorter than its guard and ramp"
    }
    set rest [expr {max(0.0, $window - $guard - $ramp)}]
    return [expr {$integral - $before * $guard - min($before, $after) * $ramp - $after * $rest}]
}

# Figures of one cell at one corner, in Liberty units: ns, pF, pJ, nW.
proc ivdo::char::points::figures {cell corner plan measures} {
    set description [ivdo::char::cells::get $cell]
    set vdd [ivdo::corners::field $corner vdd]

    # arcs
    set arcs {}
    foreach arc [dict get $plan arcs] {
        set delays {}
        set slews {}
        set energies {}
        foreach row [dict get $arc points] {
            set delay_row {}
            set slew_row {}
            set energy_row {}
            foreach entry $row load $ivdo::char::grid::loads {
                lassign $entry id window ramp
                set slew [value $measures ${id}_s]
                if {$slew <= 0} {
                    error "points: slew of $cell [dict get $arc pin] point $id is $slew s"
                }
                set energy [edge_energy [value $measures ${id}_e] $window $ramp \
                    [value $measures ${id}_wb] [value $measures ${id}_w]]
                if {[dict get $arc edge] eq "rise"} {
                    set energy [expr {$energy - $load * 1e-12 * $vdd * $vdd}]
                }
                lappend delay_row  [expr {[value $measures ${id}_d] * 1e9}]
                lappend slew_row   [expr {$slew * 1e9}]
                lappend energy_row [expr {$energy * 1e12}]
            }
            lappend delays $delay_row
            lappend slews $slew_row
            lappend energies $energy_row
        }
        lappend arcs [dict create pin [dict get $arc pin] edge [dict get $arc edge] \
            type [dict get $arc type] side [dict get $arc side] \
            delay $delays slew $slews energy $energies]
    }

    # input pins
    set pins [dict create]
    set middle $ivdo::char::grid::middle
    dict for {pin entries} [dict get $plan pins] {
        set rise_power {}
        set fall_power {}
        set position 0
        foreach entry $entries {
            lassign $entry id rise_window fall_window ramp
            set before    [value $measures ${id}_w0]
            set after_rise [value $measures ${id}_wr]
            set after_fall [value $measures ${id}_wf]
            lappend rise_power [expr {[edge_energy [value $measures ${id}_er] $rise_window $ramp \
                $before $after_rise] * 1e12}]
            lappend fall_power [expr {[edge_energy [value $measures ${id}_ef] $fall_window $ramp \
                $after_rise $after_fall] * 1e12}]
            if {$position == $middle} {
                set rise_capacitance [expr {-[value $measures ${id}_qr] / $vdd * 1e12}]
                set fall_capacitance [expr {[value $measures ${id}_qf] / $vdd * 1e12}]
            }
            incr position
        }
        foreach capacitance [list $rise_capacitance $fall_capacitance] {
            if {$capacitance <= 0} {
                error "points: capacitance of $cell pin $pin is $capacitance pF"
            }
        }
        set side {}
        if {[dict exists $plan sides $pin]} {
            set side [dict get $plan sides $pin]
        }
        dict set pins $pin [dict create \
            rise_capacitance $rise_capacitance fall_capacitance $fall_capacitance \
            rise_power $rise_power fall_power $fall_power high $side]
    }

    # held pins
    set held [dict create]
    dict for {pin entry} [dict get $plan held] {
        lassign $entry id step
        dict set held $pin [lindex [held_capacitance $cell $pin $measures $id $step] 2]
    }

    # leakage states
    set leakage {}
    set index 0
    foreach state [dict get $description leakage] {
        set power [value $measures leak_$index]
        lappend leakage [list [ivdo::char::cells::when $cell $state] [expr {$power * 1e9}]]
        incr index
    }

    return [dict create cell $cell corner $corner arcs $arcs pins $pins held $held \
        leakage $leakage]
}
