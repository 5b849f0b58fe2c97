# ==========================================================================
#  modelbin.tcl -- every device size operates at every corner
# ==========================================================================

foreach part {{.. cells sizes_reader.tcl} corners.tcl ngspice.tcl} {
    source [file join [file dirname [file normalize [info script]]] {*}$part]
}

namespace eval ivdo::modelbin {
    # length step of the weakening check, um
    variable step 0.05
}

# length in um as text, from a count of grid steps
proc ivdo::modelbin::microns {steps} {
    set text [format %.3f [expr {$steps * [ivdo::rules::get grid]}]]
    regsub {(\.\d\d)0$} $text {\1} text
    return $text
}

# lengths of one size: its kind's minimum in steps, its own length last
proc ivdo::modelbin::lengths {model l} {
    variable step
    set grid      [ivdo::rules::get grid]
    set first     [expr {round([ivdo::sizes::minimum $model] / $grid)}]
    set last      [expr {round($l / $grid)}]
    set increment [expr {round($step / $grid)}]
    if {$last < $first} {
        error "modelbin: $model l $l is shorter than its minimum [microns $first]"
    }
    set lengths {}
    for {set grid $first} {$grid < $last} {incr grid $increment} {
        lappend lengths [microns $grid]
    }
    lappend lengths [microns $last]
    return $lengths
}

# instances of a deck: every length of every size, each once
proc ivdo::modelbin::points {sizes} {
    set points {}
    foreach size $sizes {
        lassign $size model w l
        foreach length [lengths $model $l] {
            set point [list $model $w $length]
            if {$point ni $points} {
                lappend points $point
            }
        }
    }
    return $points
}

# operating point deck: one saturated instance per point
proc ivdo::modelbin::deck {points corner} {
    set lines [concat [list "* modelbin $corner"] \
        [ivdo::corners::deck_lines $corner] \
        [list "Vsupply supply 0 {vdd}"]]
    set prints {}
    set index 0
    foreach point $points {
        lassign $point model w l
        incr index
        lappend lines "* $model w=$w l=$l"

        # Gate and drain at vdd for nfet, at 0 for pfet with source at vdd.
        if {[string match *pfet* $model]} {
            lappend lines "Vdrain$index drain$index 0 0" \
                "X$index drain$index 0 supply supply $model w=$w l=$l"
        } else {
            lappend lines "Vdrain$index drain$index 0 {vdd}" \
                "X$index drain$index supply 0 0 $model w=$w l=$l"
        }
        lappend prints "let current_$index = -i(Vdrain$index)" \
            "echo \"current_$index = \$&current_$index\""
    }
    lappend lines ".control" "op" {*}$prints ".endc" ".end"
    return "[join $lines \n]\n"
}

# measure names of a deck of count points
proc ivdo::modelbin::expected {count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names current_$index
    }
    return $names
}

# Steps of a current sequence where the current does not fall, each as
# the index of its first point; an empty list is a pass.
proc ivdo::modelbin::failing_steps {currents} {
    if {[llength $currents] < 2} {
        error "modelbin: [llength $currents] current(s) given, a step needs two"
    }
    foreach current $currents {
        if {![string is double -strict $current] || [catch {expr {double($current)}}]} {
            error "modelbin: current '$current' is not a number"
        }
    }
    set steps {}
    for {set index 1} {$index < [llength $currents]} {incr index} {
        set before [lindex $currents $index-1]
        set after  [lindex $currents $index]
        if {!($after < $before)} {
            lappend steps [expr {$index - 1}]
        }
    }
    return $steps
}

# failures of one size's length steps, from the measures of a deck
proc ivdo::modelbin::weakening {size corner points measures} {
    lassign $size model w l
    set lengths [lengths $model $l]
    if {[llength $lengths] < 2} {
        return {}
    }

    # on-current magnitudes in uA
    if {[catch {
        set currents {}
        foreach length $lengths {
            set number [lsearch -exact $points [list $model $w $length]]
            if {$number < 0} {
                error "no instance of l $length in the deck"
            }
            set current [dict get $measures current_[incr number]]
            lappend currents [expr {abs($current) * 1e6}]
        }
        set steps [failing_steps $currents]
    } message]} {
        return [list [dict create model $model w $w l $l corner $corner \
            message "modelbin: length steps not judged: $message"]]
    }

    set failures {}
    foreach step $steps {
        set message [format "on-current does not fall from l %s to l %s: %.2f uA, then %.2f uA" \
            [lindex $lengths $step] [lindex $lengths $step+1] \
            [lindex $currents $step] [lindex $currents $step+1]]
        lappend failures [dict create model $model w $w l $l corner $corner message $message]
    }
    return $failures
}

# Check one size file at every corner. Returns the failures, each a dict
# {model w l corner message}; an empty list is a pass.
proc ivdo::modelbin::check {path root {corners {}}} {
    if {$corners eq ""} {
        set corners [ivdo::corners::names]
    }
    ivdo::sizes::load $path
    set sizes  [dict keys [ivdo::sizes::distinct]]
    set points [points $sizes]

    # one deck per corner
    set runs {}
    foreach corner $corners {
        lappend runs [list $corner [deck $points $corner] [expected [llength $points]]]
    }
    set outcomes [ivdo::ngspice::parallel $root $runs]

    # length steps of the passing decks
    set failures {}
    set reruns {}
    dict for {corner outcome} $outcomes {
        if {[dict get $outcome ok]} {
            foreach size $sizes {
                lappend failures {*}[weakening $size $corner $points [dict get $outcome measures]]
            }
            continue
        }

        # failing decks again, size by size, to name the sizes
        if {[llength $sizes] == 1} {
            lassign [lindex $sizes 0] model w l
            lappend failures [dict create model $model w $w l $l \
                corner $corner message [dict get $outcome error]]
            continue
        }
        set index 0
        foreach size $sizes {
            incr index
            set own [points [list $size]]
            lappend reruns [list $corner.size$index [deck $own $corner] [expected [llength $own]]]
        }
    }
    if {[llength $reruns] == 0} {
        return $failures
    }
    set alone [ivdo::ngspice::parallel $root $reruns]

    dict for {corner outcome} $outcomes {
        if {[dict get $outcome ok] || [llength $sizes] == 1} continue
        set named 0
        set index 0
        foreach size $sizes {
            incr index
            set single [dict get $alone $corner.size$index]
            if {[dict get $single ok]} {
                lappend failures {*}[weakening $size $corner [points [list $size]] \
                    [dict get $single measures]]
                continue
            }
            lassign $size model w l
            lappend failures [dict create model $model w $w l $l \
                corner $corner message [dict get $single error]]
            incr named
        }

        # A deck that fails while each size passes alone still fails.
        if {$named == 0} {
            lappend failures [dict create model {} w {} l {} \
                corner $corner message [dict get $outcome error]]
        }
    }
    return $failures
}
