# ==========================================================================
#  char.test -- characteriser: picks, grid, runs and two cross-checks
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
set build [file join $root build test char]
source [file join $root char run.tcl]
source [file join $root char liberty_reader.tcl]
source [file join $root cells sizes_reader.tcl]
source [file join $root tests hand.tcl]

set cell    ivdo__fd_or8_1
set typical tt_025C_1v80

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# exit status and output of the characteriser's command line
proc char_command {environment args} {
    set assignments {}
    foreach {name value} $environment {
        lappend assignments $name=$value
    }
    set status 0
    if {[catch {exec env {*}$assignments [info nameofexecutable] \
            [file join $::root char run.tcl] {*}$args 2>@1} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "char: $output"
        }
        set status [lindex $::errorCode 2]
    }
    return [list $status $output]
}

# a built view that a test needs; missing, the test fails
proc built {path} {
    if {![file readable $path]} {
        error "$path not found; run make lib first"
    }
    return $path
}

# slowest side state

test char-slowest-first {the first of two unequal delays is slower} -body {
    ivdo::char::points::slowest {{A0} {A1}} {0.30e-9 0.20e-9}
} -result A0

test char-slowest-second {the second of two unequal delays is slower} -body {
    ivdo::char::points::slowest {{A0} {A1}} {0.20e-9 0.30e-9}
} -result A1

test char-slowest-all {the all-inputs state wins where it is slowest} -body {
    ivdo::char::points::slowest {{A0} {A1} {A0 A1}} {0.27e-9 0.27e-9 0.31e-9}
} -result {A0 A1}

test char-slowest-tie {of equal delays the first state is taken} -body {
    ivdo::char::points::slowest {{A0} {A1}} {0.25e-9 0.25e-9}
} -result A0

test char-slowest-count {a delay missing for a state is an error} -body {
    ivdo::char::points::slowest {{A0} {A1}} {0.25e-9}
} -returnCodes error -match glob -result {*2 side states against 1 delays*}

test char-slowest-garbled {a delay that is no number is an error} -body {
    ivdo::char::points::slowest {{A0} {A1}} {0.25e-9 0.2x5e-9}
} -returnCodes error -match glob -result {*is not a number*}

test char-picked-garbled {a garbled measure of the pick run is an error} -body {
    set measures [dict create]
    for {set index 0} {$index < 18} {incr index} {
        dict set measures p${index}_d 2.7e-10
    }
    dict set measures p4_d nan
    ivdo::char::points::picked $cell $measures
} -returnCodes error -match glob -result {*p4_d is 'nan', not a number*}

test char-log-nan {a measure printed as nan counts as missing} -body {
    ivdo::ngspice::check nan [file join $cases] "p0_d = nan\nother = 1.0\n" 0 {p0_d}
} -returnCodes error -match glob -result {*missing measure p0_d*}

# grid ends

proc arc_at {transition load} {
    ivdo::char::deck::arc $::cell $::typical \
        [dict create id t pin A0 edge rise transition $transition load $load high {}]
}

test char-grid-transition-low {a transition just under the grid is refused} -body {
    arc_at 0.0099 0.00915
} -returnCodes error -match glob -result {*transition 0.0099 lies outside the grid*}

test char-grid-transition-high {a transition just over the grid is refused} -body {
    arc_at 1.501 0.00915
} -returnCodes error -match glob -result {*transition 1.501 lies outside the grid*}

test char-grid-load-low {a load just under the grid is refused} -body {
    arc_at 0.1225 0.000499
} -returnCodes error -match glob -result {*load 0.000499 lies outside the grid*}

test char-grid-load-high {a load just over the grid is refused} -body {
    arc_at 0.1225 0.1677
} -returnCodes error -match glob -result {*load 0.1677 lies outside the grid*}

test char-grid-ends {the grid's own ends are accepted} -body {
    list [llength [dict get [arc_at 0.01 0.0005] expected]] \
        [llength [dict get [arc_at 1.5 0.1676] expected]]
} -result {4 4}

test char-grid-interpolate {interpolation is exact on a plane} -body {
    set table {}
    foreach transition $ivdo::char::grid::transitions {
        set row {}
        foreach load $ivdo::char::grid::loads {
            lappend row [expr {2.0 * $transition + 30.0 * $load}]
        }
        lappend table $row
    }
    format %.6f [ivdo::char::grid::interpolate $table 0.07 0.02]
} -result 0.740000

# inputs

test char-netlist-missing {a missing extracted netlist stops the run} -body {
    file delete -force [file join $build empty]
    file mkdir [file join $build empty]
    char_command {} -cells $cell -corners $typical -build [file join $build empty]
} -match glob -result {1 {*extracted*ivdo__fd_or8_1.spice not found; run signoff extract*}}

test char-kit-wrong {a PDK naming another kit stops the run} -body {
    char_command {PDK nokit} -cells $cell -corners $typical -build [file join $build empty]
} -match glob -result {1 {*PDK names kit 'nokit'*}}

test char-cell-unknown {a cell with no description stops the run} -body {
    char_command {} -cells ivdo__or9_1 -corners $typical -build [file join $build empty]
} -match glob -result {1 {*no description of cell 'ivdo__or9_1'*}}

test char-corner-unknown {an unknown corner stops the run} -body {
    char_command {} -cells $cell -corners tt_000C_0v00 -build [file join $build empty]
} -match glob -result {1 {*unknown corner 'tt_000C_0v00'*}}

test char-volts-expression {a bias given as an expression of vdd} -body {
    format %.3f [ivdo::char::cells::volts $cell "bias of pin VREF" "0.6*vdd" 1.8]
} -result 1.080

test char-volts-garbled {a bias that is no expression of vdd is refused} -body {
    ivdo::char::cells::volts $cell "bias of pin VREF" {vdd*[exit]} 1.8
} -returnCodes error -match glob -result {*bias of pin VREF of ivdo__fd_or8_1*is no expression of vdd*}

test char-description-incomplete {a description without a key is refused} -setup {
    set kept [dict get $ivdo::char::cells::table $cell]
    dict unset ivdo::char::cells::table $cell leakage
} -body {
    ivdo::char::cells::get $cell
} -cleanup {
    dict set ivdo::char::cells::table $cell $kept
} -returnCodes error -match glob -result {*description of ivdo__fd_or8_1 has no 'leakage'*}

# ngspice output

# names a pick run must print
proc pick_names {} {
    lassign [ivdo::char::points::pick_script $::cell $::typical] script names
    return $names
}

test char-log-complete {the stored pick log gives every measure} -body {
    set log [slurp [file join $cases char_pick_log.txt]]
    dict size [ivdo::ngspice::check pick [file join $cases] $log 0 [pick_names]]
} -result 72

test char-log-truncated {a pick log cut short is an error} -body {
    set log [slurp [file join $cases char_pick_log.txt]]
    set cut [string range $log 0 [expr {[string length $log] / 2}]]
    ivdo::ngspice::check pick [file join $cases] $cut 0 [pick_names]
} -returnCodes error -match glob -result {*missing measure p*}

test char-log-garbled {a garbled value in the pick log is an error} -body {
    set log [slurp [file join $cases char_pick_log.txt]]
    regsub -line {^(p5_d\s*=\s*)\S+} $log {\1 2.6x7e-10} garbled
    ivdo::ngspice::check pick [file join $cases] $garbled 0 [pick_names]
} -returnCodes error -match glob -result {*missing measure p5_d*}

test char-meas-failed {a .meas that fails in ngspice stops the run} -body {
    ivdo::char::sessions [file join $build stuck] \
        [dict create $cell [file join $cases char_stuck_cell.spice]] [list $typical]
} -returnCodes error -match glob -result {*1 of 1 sessions failed*'source pick.cir' failed*}

# sessions side by side, on a divider that needs no models

namespace eval ::divider {
    variable steps [dict create]
    variable seen  [dict create]
}

# commands of each job in turn; the output of each is kept
proc ::divider::step {key index output} {
    variable steps
    variable seen
    dict lappend seen $key [ivdo::ngspice::measures $output]
    return [lindex [dict get $steps $key] $index]
}

proc ::divider::run {jobs list} {
    set ::divider::seen [dict create]
    set deck "divider\nV1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nR2 b 0 1k\n.end\n"
    set runs {}
    foreach key $list {
        lappend runs [list $key [file join $::build sessions $key] $deck]
    }
    ivdo::session::parallel $runs $jobs ::divider::step
}

test char-sessions-steps {each job runs its own commands in order} -setup {
    set ::divider::steps [dict create \
        short [list "tran 10p 2n\nmeas tran half find v(b) at=1.5n"] \
        long  [list "tran 10p 2n" "meas tran quarter find v(b) at=0.5n" \
                    "meas tran end find v(a) at=2n"]]
} -body {
    set outcomes [::divider::run 2 {short long}]
    list $outcomes [dict get $::divider::seen long] [dict get $::divider::seen short]
} -result {{short {} long {}} {{} {} {quarter 2.500000e-01} {end 1.000000e+00}} {{} {half 5.000000e-01}}}

test char-sessions-one-fails {a failed job is named and the others finish} -setup {
    set ::divider::steps [dict create \
        first  [list "tran 10p 2n" "meas tran never when v(b)=3 rise=1"] \
        second [list "tran 10p 2n\nmeas tran half find v(b) at=1.5n"]]
} -body {
    set outcomes [::divider::run 1 {first second}]
    list [string match {*'meas tran never*' failed*} [dict get $outcomes first]] \
        [dict get $outcomes second] [llength [dict get $::divider::seen second]]
} -result {1 {} 2}

test char-sessions-ended {ngspice ending inside a job is its error} -setup {
    set ::divider::steps [dict create ended [list "quit"]]
} -body {
    dict get [::divider::run 1 {ended}] ended
} -match glob -result {*ended during 'quit'*}

test char-sessions-step-error {an error of the step ends its job} -setup {
    set ::divider::steps [dict create broken [list "tran 10p 2n"]]
    rename ::divider::step ::divider::kept
    proc ::divider::step {key index output} {
        if {$index == 1} {
            error "no plan for step 1"
        }
        return "tran 10p 2n"
    }
} -body {
    dict get [::divider::run 1 {broken}] broken
} -cleanup {
    rename ::divider::step {}
    rename ::divider::kept ::divider::step
} -result {no plan for step 1}

test char-sessions-jobs-zero {a job count under one is refused} -body {
    ::divider::run 0 {one}
} -returnCodes error -match glob -result {*job count '0' is not a positive integer*}

test char-sessions-jobs-cap {a job count one over the cap is refused} -body {
    ::divider::run [expr {$ivdo::ngspice::cap + 1}] {one}
} -returnCodes error -match glob -result "*job count [expr {$ivdo::ngspice::cap + 1}] is over the cap of $ivdo::ngspice::cap*"

test char-sessions-jobs-at-cap {a job count at the cap is taken} -setup {
    set ::divider::steps [dict create one [list "tran 10p 2n"]]
} -body {
    ::divider::run $ivdo::ngspice::cap {one}
} -result {one {}}

test char-sessions-twice {a job key given twice is refused} -setup {
    set ::divider::steps [dict create same [list "tran 10p 2n"]]
} -body {
    ::divider::run 1 {same same}
} -returnCodes error -match glob -result {*job same given twice*}

test char-figures-slew {a slew that is not positive is an error} -body {
    set plan [dict create arcs [list [dict create pin A0 edge rise type combinational side {} \
        points [list [list [list a0 1e-9]]]]] pins {}]
    ivdo::char::points::figures $cell $typical $plan \
        [dict create a0_d 1e-10 a0_s 0 a0_e 1e-14 a0_w 0]
} -returnCodes error -match glob -result {*slew of ivdo__fd_or8_1 A0 point a0 is 0*}

# cross-checks

# One batch run at tt on the extracted netlist, outside the characteriser's
# session, gives the second figures: A0 to X rise at a point between grid
# lines, and the leakage states at a gmin of 1e-15 S.
proc second_run {} {
    if {[info exists ::second]} {
        return $::second
    }
    set point [dict create id x pin A0 edge rise transition 0.07 load 0.02 high {}]
    set arc [ivdo::char::deck::arc $::cell $::typical $point]
    set leakage [ivdo::char::deck::leakage $::cell $::typical]
    set deck [ivdo::char::deck::assemble [ivdo::char::deck::header $::cell $::typical \
        [built [file join $::root build extracted $::cell.spice]] "second figures"] \
        [list $arc $leakage]]
    set ::second [ivdo::ngspice::run [file join $::build second] second $deck \
        [concat [dict get $arc expected] [dict get $leakage expected]]]
    return $::second
}

test char-offgrid-delay {Liberty delay off the grid is within 5 % of ngspice} -body {
    set library [ivdo::liberty::read [built [file join $root build lib ivdo__$typical.lib]]]
    set table {}
    foreach arc [ivdo::liberty::timings [ivdo::liberty::pin [ivdo::liberty::cell $library $cell] X]] {
        if {[dict get $arc related_pin] eq "A0"} {
            set table [dict get $arc tables cell_rise values]
        }
    }
    if {$table eq ""} {
        error "no A0 arc in the Liberty"
    }
    set liberty [ivdo::char::grid::interpolate $table 0.07 0.02]
    set ngspice [expr {[dict get [second_run] x_d] * 1e9}]
    set error [expr {abs($liberty - $ngspice) / $ngspice}]
    expr {$error <= 0.05 ? "within" : "off by [format %.1f [expr {100 * $error}]] %"}
} -result within

# leakage states of the Liberty against the batch run
test char-leakage-batch {Liberty leakage states are within 1 % of batch operating points} -body {
    set library [ivdo::liberty::read [built [file join $root build lib ivdo__$typical.lib]]]
    set liberty {}
    foreach group [ivdo::liberty::groups [ivdo::liberty::cell $library $cell] leakage_power] {
        lappend liberty [ivdo::liberty::attribute $group value]
    }
    if {[llength $liberty] != 4} {
        error "[llength $liberty] leakage states in the Liberty, not 4"
    }
    set found {}
    foreach value $liberty name {leak_0 leak_1 leak_2 leak_3} {
        set batch [expr {[dict get [second_run] $name] * 1e9}]
        set error [expr {abs($value - $batch) / $batch}]
        lappend found [expr {$error <= 0.01 ? "within" : "off by [format %.0f [expr {100 * $error}]] %"}]
    }
    set found
} -result {within within within within}

# CLK capacitance against the gate area on CLK (tests/hand.tcl)
test char-clk-capacitance {CLK capacitance is within 25 % of the gate area} -body {
    set hand [ivdo::hand::gate_capacitance [file join $root cells $cell.spice] CLK]

    set library [ivdo::liberty::read [built [file join $root build lib ivdo__$typical.lib]]]
    set pin [ivdo::liberty::pin [ivdo::liberty::cell $library $cell] CLK]
    set liberty [expr {[ivdo::liberty::attribute $pin capacitance] * 1e-12}]
    set error [expr {abs($liberty - $hand) / $hand}]
    expr {$error <= 0.25 ? "within" : "off by [format %.1f [expr {100 * $error}]] %"}
} -result within

cleanupTests
