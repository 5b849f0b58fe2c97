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
                lappend row [list a$index [dict get $block window]]
                incr index
            }
            lappend ids $row
        }
        dict lappend plan arcs [dict create pin $pin edge $edge type $type side $high points $ids]
    }

    # input pins with the output held: data inputs in precharge, the
    # clock with every input low
    set index 0
    foreach pin [ivdo::char::cells::inputs $cell] {
        set ids {}
        foreach transition $ivdo::char::grid::transitions {
            set point [dict create id i$index pin $pin transition $transition high {}]
            set block [ivdo::char::deck::pin $cell $corner $point]
            lappend blocks $block
            lappend expected {*}[dict get $block expected]
            lappend ids [list i$index [dict get $block rise_window] [dict get $block fall_window]]
            incr index
        }
        dict set plan pins $pin $ids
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
                lassign $entry id window
                set slew [value $measures ${id}_s]
                if {$slew <= 0} {
                    error "points: slew of $cell [dict get $arc pin] point $id is $slew s"
                }
                set energy [expr {[value $measures ${id}_e] - [value $measures ${id}_w] * $window}]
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
            lassign $entry id rise_window fall_window
            set idle [value $measures ${id}_w]
            lappend rise_power [expr {([value $measures ${id}_er] - $idle * $rise_window) * 1e12}]
            lappend fall_power [expr {([value $measures ${id}_ef] - $idle * $fall_window) * 1e12}]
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
        dict set pins $pin [dict create \
            rise_capacitance $rise_capacitance fall_capacitance $fall_capacitance \
            rise_power $rise_power fall_power $fall_power]
    }

    # leakage states
    set leakage {}
    set index 0
    foreach state [dict get $description leakage] {
        set power [value $measures leak_$index]
        lappend leakage [list [ivdo::char::cells::when $cell $state] [expr {$power * 1e9}]]
        incr index
    }

    return [dict create cell $cell corner $corner arcs $arcs pins $pins leakage $leakage]
}
