# ==========================================================================
#  modelbin.test -- model-bin check, size reader and ngspice driver
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
set build [file join $root build test modelbin]
source [file join $root sim modelbin.tcl]

# every expected item found in the result
customMatch includes {apply {{expected actual} {
    foreach item $expected {
        if {$item ni $actual} {
            return 0
        }
    }
    return 1
}}}

# model w l corner of each failure
proc named {failures} {
    set named {}
    foreach failure $failures {
        lappend named [list [dict get $failure model] [dict get $failure w] \
            [dict get $failure l] [dict get $failure corner]]
    }
    return $named
}

# failing lengths named in each failure message
proc steps {failures} {
    set steps {}
    foreach failure $failures {
        if {![regexp {from l (\S+) to l (\S+):} [dict get $failure message] - shorter longer]} {
            error "no length step in '[dict get $failure message]'"
        }
        lappend steps [list $shorter $longer]
    }
    return $steps
}

# Stand-in for the ngspice driver: currents fall as 1/l, doubled at the
# lengths in stub(rises) at the corner positions of a deck in stub(at),
# or at every one where that is empty; a deck matching stub(reject) fails.
array set stub {reject {} rises {} at {}}
proc stub_parallel {root list {jobs {}}} {
    set outcomes [dict create]
    foreach run $list {
        lassign $run name text expected
        if {$::stub(reject) ne "" && [string match $::stub(reject) $text]} {
            dict set outcomes $name [dict create ok 0 error "stub: $name rejected" folder {}]
            continue
        }
        set positions [expr {1 + [regexp -all -line {^option temp=} $text]}]
        set measures [dict create]
        for {set position 0} {$position < $positions} {incr position} {
            foreach {- index l} [regexp -all -inline -line {^X(\d+) .* l=(\S+)$} $text] {
                set current [expr {-1e-6 / $l}]
                if {$l in $::stub(rises) && ($::stub(at) eq "" || $position in $::stub(at))} {
                    set current [expr {2 * $current}]
                }
                dict set measures [ivdo::modelbin::name $position $index] $current
            }
        }
        dict set outcomes $name [dict create ok 1 measures $measures folder {}]
    }
    return $outcomes
}

# stand-in swapped in and out
proc stub_on {reject rises {at {}}} {
    array set ::stub [list reject $reject rises $rises at $at]
    rename ::ivdo::ngspice::parallel ::ivdo::ngspice::parallel_kept
    rename ::stub_parallel ::ivdo::ngspice::parallel
}

proc stub_off {} {
    rename ::ivdo::ngspice::parallel ::stub_parallel
    rename ::ivdo::ngspice::parallel_kept ::ivdo::ngspice::parallel
}

proc deck {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# corner table

test corners-names {seven corners, the fast-hot one last} -body {
    ivdo::corners::names
} -result {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95 sf_025C_1v80 fs_025C_1v80 tt_110C_1v80 ff_100C_1v95}

test corners-fast-hot {added corner fields} -body {
    ivdo::corners::get ff_100C_1v95
} -result {process ff vdd 1.95 temp 100}

test corners-unknown {unknown corner fails} -body {
    ivdo::corners::get tt_nokit
} -returnCodes error -match glob -result {corners: unknown corner 'tt_nokit'*}

# ngspice driver

test driver-measure {measure read from the log} -body {
    dict get [ivdo::ngspice::run $build/driver measure [deck deck_measure.spice] middle] middle
} -result 0.9

test driver-no-measure {run that prints no measure fails} -body {
    ivdo::ngspice::run $build/driver no_measure [deck deck_no_measure.spice] middle
} -returnCodes error -match glob -result {ngspice: run no_measure *: no measure in the log}

test driver-missing-measure {run without an expected measure fails} -body {
    ivdo::ngspice::run $build/driver missing_measure [deck deck_measure.spice] {middle current}
} -returnCodes error -match glob -result {*missing measure current}

test driver-error {ngspice error fails the run} -body {
    ivdo::ngspice::run $build/driver unknown_subcircuit [deck deck_unknown_subcircuit.spice] middle
} -returnCodes error -match glob -result {*unknown subckt*}

test driver-missing-section {absent library section fails the run} -body {
    set library [file join $cases library_one_section.spice]
    set text [string map [list @LIBRARY@ $library] [deck deck_missing_section.spice]]
    ivdo::ngspice::run $build/driver missing_section $text middle
} -returnCodes error -match glob -result {*section definition ss not found*}

test driver-no-ngspice {ngspice missing from PATH fails} -setup {
    set path $::env(PATH)
    set ::env(PATH) $build
    array unset ::auto_execs ngspice
} -body {
    ivdo::ngspice::run $build/driver no_ngspice [deck deck_measure.spice] middle
} -cleanup {
    set ::env(PATH) $path
    array unset ::auto_execs ngspice
} -returnCodes error -result {ngspice: ngspice not found on PATH}

test driver-parallel {runs in parallel keep their own outcome} -body {
    set runs {}
    foreach index {1 2 3 4} {
        lappend runs [list run$index [deck deck_measure.spice] middle]
    }
    lappend runs [list run5 [deck deck_no_measure.spice] middle]
    set outcomes [ivdo::ngspice::parallel $build/parallel $runs 2]
    set flags {}
    dict for {name outcome} $outcomes {
        lappend flags $name [dict get $outcome ok]
    }
    set flags
} -result {run1 1 run2 1 run3 1 run4 1 run5 0}

test driver-run-folder {own folder, one thread, model checks kept} -body {
    ivdo::ngspice::run $build/driver folder [deck deck_measure.spice] middle
    set folder [file join $build driver folder]
    set handle [open [file join $folder .spiceinit] r]
    set spiceinit [read $handle]
    close $handle
    list [lsort [glob -tails -directory $folder -types f * .*]] \
        [string match *num_threads=1* $spiceinit] \
        [string match *nomodcheck* $spiceinit]
} -result {{.spiceinit deck.spice ngspice.log stderr.txt} 1 0}

# size file reader

test sizes-missing-file {missing size file fails} -body {
    ivdo::modelbin::check [file join $cases no_such_sizes.tcl] $build/missing
} -returnCodes error -match glob -result {sizes: cannot read *no_such_sizes.tcl}

test sizes-garbled-width {width 0.4x2 fails} -body {
    ivdo::modelbin::check [file join $cases sizes_garbled.tcl] $build/garbled
} -returnCodes error -match glob -result {*w '0.4x2' is not a positive number}

test sizes-missing-field {size line short of a field fails} -body {
    ivdo::modelbin::check [file join $cases sizes_missing_field.tcl] $build/missing_field
} -returnCodes error -match glob -result {*expected 'size cell device model w l nf'*}

test sizes-off-grid {width 0.4225 fails} -body {
    ivdo::sizes::load [file join $cases sizes_off_grid.tcl]
} -returnCodes error -match glob -result {*w 0.4225 is off the 0.005 um grid}

test sizes-nf-zero {nf 0 fails} -body {
    ivdo::sizes::load [file join $cases sizes_nf_zero.tcl]
} -returnCodes error -match glob -result {*nf '0' is not a positive integer}

test sizes-duplicate {device sized twice fails} -body {
    ivdo::sizes::load [file join $cases sizes_duplicate.tcl]
} -returnCodes error -match glob -result {*ivdo__case MBAD is sized twice}

test sizes-unknown-model {unknown model kind fails} -body {
    ivdo::sizes::load [file join $cases sizes_unknown_model.tcl]
} -returnCodes error -match glob -result {*unknown model 'nofet'*}

test sizes-short-length {length 0.145 under the 0.15 minimum fails} -body {
    ivdo::sizes::load [file join $cases sizes_short_length.tcl]
} -returnCodes error -match glob -result {*l 0.145 is shorter than the 0.15 um minimum of nfet}

test sizes-minimum {minimum length of each kit model} -body {
    lmap model {nfet_01v8 pfet_01v8_hvt nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
        ivdo::sizes::minimum sky130_fd_pr__$model
    }
} -result {0.15 0.15 0.15 0.15 0.35}

test sizes-lvt-short {pfet_01v8_lvt at 0.30, under its 0.35 minimum, fails} -body {
    ivdo::sizes::load [file join $cases sizes_lvt_short.tcl]
} -returnCodes error -match glob -result {*l 0.30 is shorter than the 0.35 um minimum of pfet_lvt}

# study schematics

test sizes-study-split {study cells are listed apart from the drawn ones} -body {
    ivdo::sizes::load [file join $cases sizes_study.tcl]
    list [ivdo::sizes::cells] [ivdo::sizes::studied] [ivdo::sizes::schematics]
} -result {ivdo__fd_or8_1 {ivdo__dfd_or8_ref ivdo__dfd_or8_1} {ivdo__fd_or8_1 ivdo__dfd_or8_1 ivdo__dfd_or8_ref}}

test sizes-study-unknown {a study mark on a cell with no size fails} -body {
    ivdo::sizes::load [file join $cases sizes_study_unknown.tcl]
} -returnCodes error -match glob -result {*:7: study cell ivdo__dfd_or8_1 has no size}

test sizes-study-twice {a cell marked study twice fails} -body {
    ivdo::sizes::load [file join $cases sizes_study_twice.tcl]
} -returnCodes error -match glob -result {*:8: ivdo__dfd_or8_1 is marked study twice}

test sizes-study-short {a study mark without its reason fails} -body {
    ivdo::sizes::load [file join $cases sizes_study_short.tcl]
} -returnCodes error -match glob -result {*:7: expected 'study cell why'*}

test sizes-ref-unmarked {a reference form not marked study fails} -body {
    ivdo::sizes::load [file join $cases sizes_ref_unmarked.tcl]
} -returnCodes error -match glob -result {*ivdo__dfd_or8_ref is a reference form but not marked study}

test sizes-study-drawn-list {the committed size file draws fd_or8 and dfd_or8, and studies the reference form} -body {
    ivdo::sizes::load [file join $root cells sizes.tcl]
    list [ivdo::sizes::cells] [lsort [ivdo::sizes::studied]]
} -result {{ivdo__fd_or8_1 ivdo__dfd_or8_1} ivdo__dfd_or8_ref}

test sizes-minimum-unknown {model outside the table fails} -body {
    ivdo::sizes::minimum nokit
} -returnCodes error -match glob -result {*no minimum length for model 'nokit'*}

# length steps

test lengths-on-step {0.30 steps from the minimum} -body {
    ivdo::modelbin::lengths sky130_fd_pr__pfet_01v8_hvt 0.30
} -result {0.15 0.20 0.25 0.30}

test lengths-off-step {0.32 comes last, after 0.30} -body {
    ivdo::modelbin::lengths sky130_fd_pr__pfet_01v8_hvt 0.32
} -result {0.15 0.20 0.25 0.30 0.32}

test lengths-minimum {a minimum length has no step} -body {
    ivdo::modelbin::lengths sky130_fd_pr__nfet_01v8 0.15
} -result {0.15}

test lengths-shared {a step shared by two sizes is one instance} -body {
    ivdo::modelbin::points {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.25}
        {sky130_fd_pr__pfet_01v8_hvt 0.42 0.20}}
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.15} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.20} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.25}}

test falling-passes {a falling sequence passes} -body {
    ivdo::modelbin::failing_steps {30.55 24.97 21.38 18.12}
} -result {}

test falling-two-points {two unequal points, in both orders} -body {
    list [ivdo::modelbin::failing_steps {18.12 19.82}] \
        [ivdo::modelbin::failing_steps {19.82 18.12}]
} -result {0 {}}

test falling-first-rise {a rise at the first step fails} -body {
    ivdo::modelbin::failing_steps {20.00 21.00 15.00 10.00}
} -result {0}

test falling-last-rise {a rise at the last step fails} -body {
    ivdo::modelbin::failing_steps {30.00 20.00 15.00 16.00}
} -result {2}

test falling-equal {an equal step fails} -body {
    ivdo::modelbin::failing_steps {30.00 20.00 20.00 10.00}
} -result {1}

test falling-empty {an empty sequence is an error} -body {
    ivdo::modelbin::failing_steps {}
} -returnCodes error -match glob -result {*0 current(s) given*}

test falling-one-point {a one-point sequence is an error} -body {
    ivdo::modelbin::failing_steps {30.55}
} -returnCodes error -match glob -result {*1 current(s) given*}

test falling-not-number {a non-numeric current is an error} -body {
    ivdo::modelbin::failing_steps {30.55 abc 18.12}
} -returnCodes error -match glob -result {*current 'abc' is not a number}

test falling-nan {a NaN current is an error} -body {
    ivdo::modelbin::failing_steps {30.55 nan 18.12}
} -returnCodes error -match glob -result {*current 'nan' is not a number}

# rerun by size, stand-in driver

test modelbin-rerun-rejected-step {a rejected length step names its size} -setup {
    stub_on {*pfet_01v8_hvt w=0.42 l=0.25*} {}
} -body {
    named [ivdo::modelbin::check [file join $cases sizes_rerun.tcl] $build/stub tt_025C_1v80]
} -cleanup {
    stub_off
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.30 tt_025C_1v80}}

test modelbin-rerun-steps {sizes that pass alone still have their steps judged} -setup {
    stub_on {*pfet_01v8_hvt w=0.42 l=0.25*} {0.20}
} -body {
    set failures [ivdo::modelbin::check [file join $cases sizes_rerun.tcl] $build/stub tt_025C_1v80]
    list [named $failures] [steps [lrange $failures 1 end]]
} -cleanup {
    stub_off
} -result {{{sky130_fd_pr__pfet_01v8_hvt 0.42 0.30 tt_025C_1v80} {sky130_fd_pr__pfet_01v8_hvt 0.64 0.25 tt_025C_1v80}} {{0.15 0.20}}}

# corners that share a deck

test modelbin-groups {corners of one model section and supply share a deck} -body {
    ivdo::modelbin::groups [ivdo::corners::names]
} -result {{tt_025C_1v80 tt_110C_1v80} ss_100C_1v60 {ff_n40C_1v95 ff_100C_1v95} sf_025C_1v80 fs_025C_1v80}

test modelbin-group-deck {the second corner of a deck sets its temperature before its own point} -body {
    set text [ivdo::modelbin::deck {{sky130_fd_pr__nfet_01v8 0.42 0.15}} {ff_n40C_1v95 ff_100C_1v95}]
    list [regexp -all -line {^\.temp -40$} $text] \
        [regexp {\nop\n.*\noption temp=100\nop\nlet current_1_at_1 = } $text]
} -result {1 1}

test modelbin-group-first {a rise at the first corner of a deck fails that corner alone} -setup {
    stub_on {} {0.20} 0
} -body {
    named [ivdo::modelbin::check [file join $cases sizes_rerun.tcl] $build/stub \
        {tt_025C_1v80 tt_110C_1v80}]
} -cleanup {
    stub_off
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.30 tt_025C_1v80} {sky130_fd_pr__pfet_01v8_hvt 0.64 0.25 tt_025C_1v80}}

test modelbin-group-second {a rise at the second corner of a deck fails that corner alone} -setup {
    stub_on {} {0.20} 1
} -body {
    named [ivdo::modelbin::check [file join $cases sizes_rerun.tcl] $build/stub \
        {tt_025C_1v80 tt_110C_1v80}]
} -cleanup {
    stub_off
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.30 tt_110C_1v80} {sky130_fd_pr__pfet_01v8_hvt 0.64 0.25 tt_110C_1v80}}

# Where the shared deck fails and each corner's own deck passes, no
# corner fails: a failure of the shared deck is no failure of a corner.
test modelbin-group-rerun {a deck of two corners that fails runs again corner by corner} -setup {
    stub_on {*option temp=*} {}
} -body {
    named [ivdo::modelbin::check [file join $cases sizes_rerun.tcl] $build/stub \
        {tt_025C_1v80 tt_110C_1v80}]
} -cleanup {
    stub_off
} -result {}

test modelbin-files-both {the sizes of two files are judged together} -setup {
    stub_on {} {0.20 0.35}
} -body {
    named [ivdo::modelbin::check_files [list [file join $cases sizes_rerun.tcl] \
        [file join $cases sizes_keeper_rise.tcl]] $build/stub tt_025C_1v80]
} -cleanup {
    stub_off
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.30 tt_025C_1v80} {sky130_fd_pr__pfet_01v8_hvt 0.64 0.25 tt_025C_1v80} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.40 tt_025C_1v80} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.40 tt_025C_1v80}}

test modelbin-files-twice {a size in two files is judged once} -setup {
    stub_on {} {0.20}
} -body {
    named [ivdo::modelbin::check_files [list [file join $cases sizes_rerun.tcl] \
        [file join $cases sizes_rerun.tcl]] $build/stub tt_025C_1v80]
} -cleanup {
    stub_off
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.30 tt_025C_1v80} {sky130_fd_pr__pfet_01v8_hvt 0.64 0.25 tt_025C_1v80}}

test modelbin-files-missing {a missing second size file fails} -body {
    ivdo::modelbin::check_files [list [file join $cases sizes_rerun.tcl] \
        [file join $cases no_such_sizes.tcl]] $build/missing tt_025C_1v80
} -returnCodes error -match glob -result {sizes: cannot read *no_such_sizes.tcl}

# model bins

# The cell sizes and the keeper case below share their decks at all seven
# corners, so the keeper case loads no models of its own. Each case reads
# the failures of its own sizes at its own corners; a failure that names
# no size counts against both.
proc shared_check {} {
    if {![info exists ::shared]} {
        set ::shared [ivdo::modelbin::check_files [list [file join $::root cells sizes.tcl] \
            [file join $::cases sizes_keeper_rise.tcl]] $::build/cells]
    }
    return $::shared
}

proc failures_of {failures path corners} {
    ivdo::sizes::load $path
    set sizes [dict keys [ivdo::sizes::distinct]]
    set found {}
    foreach failure $failures {
        set size [list [dict get $failure model] [dict get $failure w] [dict get $failure l]]
        if {[dict get $failure corner] in $corners
                && ($size in $sizes || [dict get $failure model] eq "")} {
            lappend found $failure
        }
    }
    return $found
}

test modelbin-cell-sizes {every cell size runs at all seven corners} -body {
    named [failures_of [shared_check] [file join $root cells sizes.tcl] [ivdo::corners::names]]
} -result {}

# The past-limit size runs at tt, where the kit accepts it, and at ss,
# where it does not; two corners keep the case to two model loads.
test modelbin-past-limit {hvt pfet 0.42/0.50 fails at ss_100C_1v60 only} -body {
    set ::past [ivdo::modelbin::check [file join $cases sizes_past_limit.tcl] \
        $build/past_limit {tt_025C_1v80 ss_100C_1v60}]
    named $::past
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.50 ss_100C_1v60}}

test modelbin-past-limit-message {failure quotes the BSIM4 parameter check} -body {
    foreach failure $::past {
        if {[dict get $failure corner] eq "ss_100C_1v60"} {
            return [dict get $failure message]
        }
    }
} -match glob -result {*Fatal*BSIM4*parameter checking*}

# The keeper case is judged at the two corners of the plan's table: at ss
# the current rises from 0.30 on, at tt it falls at every step.
test modelbin-keeper-rise {hvt pfet 0.42/0.40 grows stronger at ss_100C_1v60 only} -body {
    set ::rise [failures_of [shared_check] [file join $cases sizes_keeper_rise.tcl] \
        {tt_025C_1v80 ss_100C_1v60}]
    named $::rise
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.42 0.40 ss_100C_1v60} {sky130_fd_pr__pfet_01v8_hvt 0.42 0.40 ss_100C_1v60}}

test modelbin-keeper-rise-steps {failures name 0.30 to 0.35 and 0.35 to 0.40} -body {
    steps $::rise
} -result {{0.30 0.35} {0.35 0.40}}

cleanupTests
