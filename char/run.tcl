# ==========================================================================
#  run.tcl -- characterise cells at corners and write their Liberty
# ==========================================================================
# tclsh char/run.tcl [-cells LIST] [-corners LIST] [-build FOLDER] [-jobs N]
# N sessions run at once; the default is nproc, capped.

set here [file dirname [file normalize [info script]]]
source [file join $here points.tcl]
source [file join $here liberty.tcl]
source [file join $here .. sim session.tcl]

namespace eval ivdo::char {
    variable corners {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}

    # per session: cell corner folder expected plan measures
    variable jobs [dict create]
}

# text to a file, through a temporary name
proc ivdo::char::store {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.new $path
}

# Next command of one session: the side-state script once the deck has
# loaded, then the sweep with the slowest side states, then the end.
proc ivdo::char::step {key index output} {
    variable jobs
    set job [dict get $jobs $key]
    dict with job {}
    switch -- $index {
        0 {
            lassign [ivdo::char::points::pick_script $cell $corner] script names
            store [file join $folder pick.cir] $script
            dict set jobs $key expected $names
            return "source pick.cir"
        }
        1 {
            set found [ivdo::ngspice::expect "char: $key side states ($folder)" $output $expected]
            set picked [ivdo::char::points::picked $cell $found]
            lassign [ivdo::char::points::sweep_script $cell $corner $picked] script names plan
            store [file join $folder sweep.cir] $script

            # The leakage lines go to the prompt, not into the script:
            # ngspice 45 ignores 'option gmin' in a sourced script without
            # a word, and the states then read ten times too high.
            set leakage [ivdo::char::deck::leakage $cell $corner]
            dict set jobs $key expected [concat $names [dict get $leakage expected]]
            dict set jobs $key plan $plan
            return [join [concat [list "source sweep.cir"] [dict get $leakage lines]] \n]
        }
        2 {
            dict set jobs $key measures \
                [ivdo::ngspice::expect "char: $key sweep ($folder)" $output $expected]
            return ""
        }
    }
    error "char: session $key has no step $index"
}

# One ngspice session for each cell and corner, so the models load once
# for the side-state runs and the sweep. An error lists every failed one.
proc ivdo::char::sessions {root netlists corners {count {}}} {
    variable jobs
    set jobs [dict create]
    set list {}
    dict for {cell netlist} $netlists {
        foreach corner $corners {
            set key $cell/$corner
            set folder [file normalize [file join $root $cell $corner]]
            set header [ivdo::char::deck::header $cell $corner $netlist \
                "side states, then every arc, pin and leakage state"]
            dict set jobs $key [dict create cell $cell corner $corner folder $folder \
                expected {} plan {} measures {}]
            lappend list [list $key $folder [ivdo::char::deck::circuit $header]]
        }
    }

    if {$count eq ""} {
        set count [ivdo::ngspice::jobs]
    }
    set outcomes [ivdo::session::parallel $list $count ivdo::char::step]
    set failed {}
    dict for {key outcome} $outcomes {
        if {$outcome ne ""} {
            lappend failed $outcome
        }
    }
    if {[llength $failed] > 0} {
        error "char: [llength $failed] of [dict size $outcomes] sessions failed\n[join $failed \n]"
    }
    return $jobs
}

# session count of the command line: a whole number from 1 to the cap
proc ivdo::char::count {value} {
    if {$value eq ""} {
        return [ivdo::ngspice::jobs]
    }
    if {![string is integer -strict $value] || $value < 1} {
        error "char: job count '$value' is not a positive integer"
    }
    if {$value > $ivdo::ngspice::cap} {
        error "char: job count $value is over the cap of $ivdo::ngspice::cap"
    }
    return $value
}

# Characterise every cell at every corner, at most count sessions at
# once. Returns the Liberty paths.
proc ivdo::char::characterise {build cells corners {count {}}} {
    set root [file join $build char]

    # inputs, checked before any run
    set count [ivdo::char::count $count]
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

    set jobs [sessions $root $netlists $corners $count]

    # figures and Liberty
    set written {}
    foreach corner $corners {
        set figures {}
        foreach cell $cells {
            set job [dict get $jobs $cell/$corner]
            set figure [ivdo::char::points::figures $cell $corner \
                [dict get $job plan] [dict get $job measures]]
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
    set options [dict create -cells {} -corners $ivdo::char::corners -build build -jobs {}]
    if {[llength $argv] % 2 != 0} {
        puts stderr "usage: tclsh char/run.tcl \[-cells LIST\] \[-corners LIST\] \[-build FOLDER\] \[-jobs N\]"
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
        ivdo::char::characterise [dict get $options -build] $cells [dict get $options -corners] \
            [dict get $options -jobs]
    } result]} {
        puts stderr $result
        exit 1
    }
    foreach path $result {
        puts "char: wrote $path"
    }
}
