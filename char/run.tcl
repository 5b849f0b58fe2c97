# ==========================================================================
#  run.tcl -- characterise cells at corners and write their Liberty
# ==========================================================================
# tclsh char/run.tcl [-cells LIST] [-corners LIST] [-build FOLDER]

set here [file dirname [file normalize [info script]]]
source [file join $here points.tcl]
source [file join $here liberty.tcl]
source [file join $here .. sim ngspice.tcl]

namespace eval ivdo::char {
    variable corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}
}

# run a set of decks; an error lists every failed run
proc ivdo::char::batch {root runs} {
    set outcomes [ivdo::ngspice::parallel $root $runs]
    set failed {}
    dict for {name outcome} $outcomes {
        if {![dict get $outcome ok]} {
            lappend failed [dict get $outcome error]
        }
    }
    if {[llength $failed] > 0} {
        error "char: [llength $failed] of [dict size $outcomes] runs failed\n[join $failed \n]"
    }
    return $outcomes
}

# text to a file, through a temporary name
proc ivdo::char::store {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

# Characterise every cell at every corner. Returns the Liberty paths.
proc ivdo::char::characterise {build cells corners} {
    set root [file join $build char]

    # inputs, checked before any run
    ivdo::corners::library
    foreach corner $corners {
        ivdo::corners::get $corner
    }
    set netlists [dict create]
    set areas [dict create]
    foreach cell $cells {
        ivdo::char::cells::get $cell
        set netlist [file join $build extracted $cell.spice]
        ivdo::char::deck::ports $netlist $cell
        dict set netlists $cell $netlist
        dict set areas $cell [ivdo::char::liberty::area [file join $build lef $cell.lef]]
    }

    # side states of the clock arcs
    set runs {}
    set expected [dict create]
    foreach cell $cells {
        foreach corner $corners {
            lassign [ivdo::char::points::pick_deck $cell $corner [dict get $netlists $cell]] deck names
            lappend runs [list $cell/$corner/pick $deck $names]
        }
    }
    set outcomes [batch $root $runs]

    # sweep with the slowest side states
    set runs {}
    set plans [dict create]
    foreach cell $cells {
        foreach corner $corners {
            set picked [ivdo::char::points::picked $cell \
                [dict get $outcomes $cell/$corner/pick measures]]
            lassign [ivdo::char::points::sweep_deck $cell $corner \
                [dict get $netlists $cell] $picked] deck names plan
            dict set plans $cell/$corner $plan
            lappend runs [list $cell/$corner/sweep $deck $names]
        }
    }
    set outcomes [batch $root $runs]

    # figures and Liberty
    set written {}
    foreach corner $corners {
        set figures {}
        foreach cell $cells {
            set figure [ivdo::char::points::figures $cell $corner \
                [dict get $plans $cell/$corner] \
                [dict get $outcomes $cell/$corner/sweep measures]]
            dict set figure area [dict get $areas $cell]
            store [file join $root $cell $corner figures.tcl] "$figure\n"
            lappend figures $figure
        }
        set path [file join $build lib ivdo__$corner.lib]
        store $path [ivdo::char::liberty::write $corner $figures char/run.tcl]
        lappend written $path
    }
    return $written
}

# command line
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set options [dict create -cells {} -corners $ivdo::char::corners -build build]
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh char/run.tcl \[-cells LIST\] \[-corners LIST\] \[-build FOLDER\]"
        exit 1
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            puts stderr "char: unknown option $key"
            exit 1
        }
        dict set options $key $value
    }
    set cells [dict get $options -cells]
    if {$cells eq ""} {
        set cells [ivdo::char::cells::names]
    }
    if {[catch {
        ivdo::char::characterise [dict get $options -build] $cells [dict get $options -corners]
    } result]} {
        puts stderr $result
        exit 1
    }
    foreach path $result {
        puts "char: wrote $path"
    }
}
