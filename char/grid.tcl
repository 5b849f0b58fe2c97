# ==========================================================================
#  grid.tcl -- input transitions and loads of every table
# ==========================================================================
# The grid is fixed so that the committed Liberty can be rebuilt on any
# machine. Its ends are those of the kit's _1 cells in sky130_fd_sc_hd
# (10 ps to 1.5 ns, 0.5 fF to 167.6 fF), with geometric steps between.

source [file join [file dirname [file normalize [info script]]] .. sim ngspice.tcl]

namespace eval ivdo::char::grid {
    # 20 % to 80 % transition, ns
    variable transitions {0.01 0.035 0.1225 0.4286 1.5}

    # output load, pF
    variable loads       {0.0005 0.00214 0.00915 0.0392 0.1676}

    # point where side states are compared
    variable middle      2
}

# one value within an index, or an error
proc ivdo::char::grid::within {what value index} {
    if {![ivdo::ngspice::finite $value]} {
        error "grid: $what '$value' is not a number"
    }
    set low  [lindex $index 0]
    set high [lindex $index end]
    if {$value < $low || $value > $high} {
        error "grid: $what $value lies outside the grid, $low to $high"
    }
    return $value
}

proc ivdo::char::grid::transition {value} {
    variable transitions
    return [within transition $value $transitions]
}

proc ivdo::char::grid::load {value} {
    variable loads
    return [within load $value $loads]
}

# linear ramp length from 0 % to 100 % for a 20 % to 80 % transition
proc ivdo::char::grid::ramp {transition} {
    return [expr {$transition / 0.6}]
}

# bilinear interpolation of a table at one transition and load
proc ivdo::char::grid::interpolate {table transition load} {
    variable transitions
    variable loads
    transition $transition
    ivdo::char::grid::load $load

    set row    [bracket $transitions $transition]
    set column [bracket $loads $load]
    set x0 [lindex $transitions $row]
    set x1 [lindex $transitions $row+1]
    set y0 [lindex $loads $column]
    set y1 [lindex $loads $column+1]
    set u  [expr {($transition - $x0) / ($x1 - $x0)}]
    set v  [expr {($load - $y0) / ($y1 - $y0)}]

    set corner00 [lindex $table $row $column]
    set corner01 [lindex $table $row $column+1]
    set corner10 [lindex $table $row+1 $column]
    set corner11 [lindex $table $row+1 $column+1]
    return [expr {(1 - $u) * (1 - $v) * $corner00 + (1 - $u) * $v * $corner01
                  + $u * (1 - $v) * $corner10 + $u * $v * $corner11}]
}

# index of the interval that holds a value
proc ivdo::char::grid::bracket {index value} {
    for {set position 0} {$position < [llength $index] - 2} {incr position} {
        if {$value <= [lindex $index $position+1]} {
            return $position
        }
    }
    return [expr {[llength $index] - 2}]
}
