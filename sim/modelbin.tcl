# ==========================================================================
#  modelbin.tcl -- every device size operates at every corner
# ==========================================================================

foreach part {{.. cells sizes_reader.tcl} corners.tcl ngspice.tcl} {
    source [file join [file dirname [file normalize [info script]]] {*}$part]
}

namespace eval ivdo::modelbin {}

# operating point deck: one saturated instance per size
proc ivdo::modelbin::deck {sizes corner} {
    set process [ivdo::corners::field $corner process]
    set vdd     [ivdo::corners::field $corner vdd]
    set temp    [ivdo::corners::field $corner temp]

    set lines [list "* modelbin $corner" \
        ".lib [ivdo::corners::library] $process" \
        ".temp $temp" \
        "Vsupply supply 0 $vdd"]
    set prints {}
    set index 0
    foreach size $sizes {
        lassign $size model w l
        incr index
        lappend lines "* $model w=$w l=$l"

        # Gate and drain at vdd for nfet, at 0 for pfet with source at vdd.
        if {[string match *pfet* $model]} {
            lappend lines "Vdrain$index drain$index 0 0" \
                "X$index drain$index 0 supply supply $model w=$w l=$l"
        } else {
            lappend lines "Vdrain$index drain$index 0 $vdd" \
                "X$index drain$index supply 0 0 $model w=$w l=$l"
        }
        lappend prints "let current_$index = -i(Vdrain$index)" \
            "echo \"current_$index = \$&current_$index\""
    }
    lappend lines ".control" "op" {*}$prints ".endc" ".end"
    return "[join $lines \n]\n"
}

# measure names of a deck of count sizes
proc ivdo::modelbin::expected {count} {
    set names {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend names current_$index
    }
    return $names
}

# Check one size file at every corner. Returns the failures, each a dict
# {model w l corner message}; an empty list is a pass.
proc ivdo::modelbin::check {path root {corners {}}} {
    if {$corners eq ""} {
        set corners [ivdo::corners::names]
    }
    ivdo::sizes::load $path
    set sizes [dict keys [ivdo::sizes::distinct]]

    # one deck per corner
    set runs {}
    foreach corner $corners {
        lappend runs [list $corner [deck $sizes $corner] [expected [llength $sizes]]]
    }
    set outcomes [ivdo::ngspice::parallel $root $runs]

    # failing decks again, size by size, to name the sizes
    set failures {}
    set reruns {}
    dict for {corner outcome} $outcomes {
        if {[dict get $outcome ok]} continue
        if {[llength $sizes] == 1} {
            lassign [lindex $sizes 0] model w l
            lappend failures [dict create model $model w $w l $l \
                corner $corner message [dict get $outcome error]]
            continue
        }
        set index 0
        foreach size $sizes {
            incr index
            lappend reruns [list $corner.size$index [deck [list $size] $corner] [expected 1]]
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
            if {[dict get $single ok]} continue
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
