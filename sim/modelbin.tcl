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

# Corners that share a model section and a supply, in table order. Each
# group is one deck and one model load, with an operating point at each
# corner's temperature.
proc ivdo::modelbin::groups {corners} {
    set groups [dict create]
    foreach corner $corners {
        set key [list [ivdo::corners::field $corner process] [ivdo::corners::field $corner vdd]]
        dict lappend groups $key $corner
    }
    return [dict values $groups]
}

# Operating point deck: one saturated instance per point, and an operating
# point at the temperature of each corner of a group. Corners after the
# first set their temperature with 'option temp', which the models take
# up at the next operating point as they would a .temp line; the kit's
# BSIM4 parameter check runs again there, its warnings once for each.
proc ivdo::modelbin::deck {points corners} {
    set lines [concat [list "* modelbin [join $corners {, }]"] \
        [ivdo::corners::deck_lines [lindex $corners 0]] \
        [list "Vsupply supply 0 {vdd}"]]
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
    }

    lappend lines ".control"
    set position 0
    foreach corner $corners {
        if {$position > 0} {
            lappend lines "option temp=[ivdo::corners::field $corner temp]"
        }
        lappend lines "op"
        for {set index 1} {$index <= [llength $points]} {incr index} {
            set name [name $position $index]
            lappend lines "let $name = -i(Vdrain$index)" "echo \"$name = \$&$name\""
        }
        incr position
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# measure name of a point at the corner in a position of its deck
proc ivdo::modelbin::name {position index} {
    return [expr {$position == 0 ? "current_$index" : "current_${index}_at_$position"}]
}

# measure names of a deck of count points at some corners
proc ivdo::modelbin::expected {count {corners 1}} {
    set names {}
    for {set position 0} {$position < $corners} {incr position} {
        for {set index 1} {$index <= $count} {incr index} {
            lappend names [name $position $index]
        }
    }
    return $names
}

# measures of one corner of a deck under the names of a deck of its own
proc ivdo::modelbin::corner_measures {measures position count} {
    set own [dict create]
    for {set index 1} {$index <= $count} {incr index} {
        dict set own current_$index [dict get $measures [name $position $index]]
    }
    return $own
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
    return [check_files [list $path] $root $corners]
}

# Check the sizes of several size files together, in one deck a group of
# corners, so the models load once for all of them. A size in more than
# one file is checked once. Returns the failures as check does.
proc ivdo::modelbin::check_files {paths root {corners {}}} {
    if {$corners eq ""} {
        set corners [ivdo::corners::names]
    }
    set sizes {}
    foreach path $paths {
        ivdo::sizes::load $path
        foreach size [dict keys [ivdo::sizes::distinct]] {
            if {$size ni $sizes} {
                lappend sizes $size
            }
        }
    }
    set points [points $sizes]

    # one deck per group of corners
    set count  [llength $points]
    set groups [groups $corners]
    set runs {}
    foreach group $groups {
        lappend runs [list [join $group +] [deck $points $group] [expected $count [llength $group]]]
    }
    set together [ivdo::ngspice::parallel $root $runs]

    # Outcome of each corner. A group deck that fails runs again corner by
    # corner, so that each corner's outcome is that of its own deck.
    set singles {}
    set split [dict create]
    foreach group $groups {
        set outcome [dict get $together [join $group +]]
        if {![dict get $outcome ok] && [llength $group] > 1} {
            foreach corner $group {
                lappend singles [list $corner [deck $points [list $corner]] [expected $count]]
            }
            continue
        }
        set position 0
        foreach corner $group {
            set own $outcome
            if {[dict get $outcome ok]} {
                dict set own measures [corner_measures [dict get $outcome measures] $position $count]
            }
            dict set split $corner $own
            incr position
        }
    }
    if {[llength $singles] > 0} {
        set split [dict merge $split [ivdo::ngspice::parallel $root $singles]]
    }
    set outcomes [dict create]
    foreach corner $corners {
        dict set outcomes $corner [dict get $split $corner]
    }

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
