# ==========================================================================
#  char.test -- characteriser: picks, grid, held pins, runs and cross-checks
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
} -result {5 5}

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

test char-jobs-zero {a job count of 0 stops the run} -body {
    char_command {} -cells $cell -corners $typical -build [file join $build empty] -jobs 0
} -match glob -result {1 {*job count '0' is not a positive integer*}}

test char-jobs-garbled {a job count that is no number stops the run} -body {
    char_command {} -cells $cell -corners $typical -build [file join $build empty] -jobs 2x
} -match glob -result {1 {*job count '2x' is not a positive integer*}}

test char-jobs-over-cap {a job count one over the cap stops the run} -body {
    char_command {} -cells $cell -corners $typical -build [file join $build empty] \
        -jobs [expr {$ivdo::ngspice::cap + 1}]
} -match glob -result "1 {*job count [expr {$ivdo::ngspice::cap + 1}] is over the cap*}"

test char-jobs-at-cap {a job count at the cap passes to the input checks} -body {
    char_command {} -cells $cell -corners $typical -build [file join $build empty] \
        -jobs $ivdo::ngspice::cap
} -match glob -result {1 {*extracted*ivdo__fd_or8_1.spice not found*}}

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

# held pins and own settling

set dfd       ivdo__dfd_or8_1
set schematic [file join $root cells $dfd.spice]

# the dfd description with KEY set to VALUE, or taken out for {}
proc dfd_with {key value} {
    set ::kept [dict get $ivdo::char::cells::table $::dfd]
    if {$value eq ""} {
        dict unset ivdo::char::cells::table $::dfd $key
    } else {
        dict set ivdo::char::cells::table $::dfd $key $value
    }
}

proc dfd_restore {} {
    dict set ivdo::char::cells::table $::dfd $::kept
}

test char-held-expression {a held pin given as an expression of vdd is refused} -setup {
    dfd_with held {VREF 0.6*vdd}
} -body {
    ivdo::char::cells::get $dfd
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*held pin VREF of ivdo__dfd_or8_1 is at '0.6*vdd', not a voltage in volts*}

test char-held-bias {a held pin that is a bias pin too is refused} -setup {
    dfd_with held {VPWR 1.8}
} -body {
    ivdo::char::cells::get $dfd
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*held pin VPWR of ivdo__dfd_or8_1 is also an input, the output or a bias pin*}

test char-held-input {a held pin that is an input too is refused} -setup {
    dfd_with held {A3 1.1}
} -body {
    ivdo::char::cells::get $dfd
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*held pin A3 of ivdo__dfd_or8_1 is also an input*}

test char-held-above-vdd {a held pin just above vdd is refused} -setup {
    dfd_with held {VREF 1.81}
} -body {
    ivdo::char::deck::header $dfd $typical $schematic test
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*held pin VREF of ivdo__dfd_or8_1 at 1.81 V lies above vdd, 1.80 V*}

test char-held-at-vdd {a held pin at vdd is driven there} -setup {
    dfd_with held {VREF 1.8}
} -body {
    lsearch -inline [ivdo::char::deck::header $dfd $typical $schematic test] v_VREF*
} -cleanup {
    dfd_restore
} -result {v_VREF VREF 0 pwl(0 1.8 1 1.8)}

test char-held-missing-port {a netlist without the held pin is refused} -setup {
    dfd_with held {VREF 1.1 VBIAS 0.5}
} -body {
    ivdo::char::deck::header $dfd $typical $schematic test
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*has no port VBIAS of ivdo__dfd_or8_1*}

test char-held-unnamed-port {a netlist port that the description lacks is refused} -setup {
    dfd_with held {}
} -body {
    ivdo::char::deck::header $dfd $typical $schematic test
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*port VREF of ivdo__dfd_or8_1 is neither input, output, bias nor held*}

test char-held-sources {VREF has a source of its own and its power counts} -body {
    list [lsearch -all -inline [ivdo::char::deck::header $dfd $typical $schematic test] v_V*] \
        [ivdo::char::deck::supply_terms $dfd 1.8] [ivdo::char::deck::supply_terms $cell 1.8]
} -result {{{v_VPWR VPWR 0 1.8} {v_VPB VPB 0 1.8} {v_VGND VGND 0 0} {v_VNB VNB 0 0} {v_VREF VREF 0 pwl(0 1.1 1 1.1)}} {1.8*i(v_VPWR) 1.8*i(v_VPB) 1.1*i(v_VREF)} {1.8*i(v_VPWR) 1.8*i(v_VPB)}}

test char-held-capacitance {capacitance of the two steps, each way and the mean} -body {
    lmap value [ivdo::char::points::held_capacitance $dfd VREF \
        [dict create h0_qr -6.0e-16 h0_qf 6.2e-16] h0 0.1] {format %.4f $value}
} -result {0.0060 0.0062 0.0061}

test char-held-capacitance-negative {a step that draws no charge is an error} -body {
    ivdo::char::points::held_capacitance $dfd VREF [dict create h0_qr 1.0e-18 h0_qf 6.2e-16] h0 0.1
} -returnCodes error -match glob -result {*capacitance of ivdo__dfd_or8_1 held pin VREF is -1e-*5 pF*}

test char-held-capacitance-garbled {a garbled step charge is an error} -body {
    ivdo::char::points::held_capacitance $dfd VREF [dict create h0_qr -6.0e-16 h0_qf 6.x2e-16] h0 0.1
} -returnCodes error -match glob -result {*measure h0_qf is '6.x2e-16', not a number*}

test char-held-sweep {the sweep of fd has no held point, that of dfd one} -body {
    set picked [dict create rise A0 fall {A0 A1}]
    list [dict get [lindex [ivdo::char::points::sweep_script $cell $typical $picked] 2] held] \
        [dict get [lindex [ivdo::char::points::sweep_script $dfd $typical $picked] 2] held]
} -result {{} {VREF {h0 0.1}}}

test char-settle-garbled {a settle without its per_farad is refused} -setup {
    dfd_with settle {least 3e-9}
} -body {
    ivdo::char::cells::get $dfd
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*settle of ivdo__dfd_or8_1 is 'least 3e-9', not least, per_farad and per_farad_ramp*}

test char-settle-unknown-key {a settle with a key of its own is refused} -setup {
    dfd_with settle {least 3e-9 per_farad 1e5 per_ramp 2}
} -body {
    ivdo::char::cells::get $dfd
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*not least, per_farad and per_farad_ramp*}

test char-settle-ramp-negative {a negative time per farad and ramp is refused} -setup {
    dfd_with settle {least 3e-9 per_farad 1e5 per_farad_ramp -1e14}
} -body {
    ivdo::char::cells::get $dfd
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*settle per_farad_ramp of ivdo__dfd_or8_1 is '-1e14', not a positive number*}

test char-settle-zero {a settle of 0 s is refused} -setup {
    dfd_with settle {least 0 per_farad 1e5}
} -body {
    ivdo::char::cells::get $dfd
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*settle least of ivdo__dfd_or8_1 is '0', not a positive number*}

test char-settle-tail {a cell's own settle sets its tail, the default the others'} -body {
    list [format %.4g [ivdo::char::deck::tail $dfd 0.1676 0]] \
        [format %.4g [ivdo::char::deck::tail $cell 0.1676 0]]
} -result {5.328e-08 7.704e-09}

# 3 ns + (300 ps/fF + 360 ps/fF/ns x 2.5 ns) x 167.6 fF + 5 ns = 209.1 ns;
# the default takes no ramp term: 1 ns + 6.704 ns + 5 ns
test char-settle-tail-ramp {the ramp term of a cell's settle, and none by default} -body {
    list [format %.4g [ivdo::char::deck::tail $dfd 0.1676 2.5e-9]] \
        [format %.4g [ivdo::char::deck::tail $cell 0.1676 2.5e-9]]
} -result {2.091e-07 1.27e-08}

# Liberty of made-up dfd figures: every input 1 fF, VREF 6 fF, no arc
proc held_liberty {} {
    set pins [dict create]
    foreach pin [ivdo::char::cells::inputs $::dfd] {
        dict set pins $pin [dict create rise_capacitance 0.001 fall_capacitance 0.001 \
            rise_power {1 1 1 1 1} fall_power {1 1 1 1 1}]
    }
    set figure [dict create cell $::dfd corner $::typical area 0 arcs {} pins $pins \
        held {VREF 0.006} leakage {{CLK 1.0} {!CLK 2.0}}]
    return [lindex [ivdo::liberty::parse [ivdo::char::liberty::write $::typical [list $figure] test]] 0]
}

test char-held-liberty {VREF is an input pin with its capacitance alone} -body {
    set library [held_liberty]
    set group [ivdo::liberty::cell $library $dfd]
    set vref [ivdo::liberty::pin $group VREF]
    set maps {}
    foreach node [ivdo::liberty::body $library] {
        if {[ivdo::liberty::name $node] eq "voltage_map"} {
            lappend maps [lindex [ivdo::liberty::args $node] 0]
        }
    }
    list [lmap pin [ivdo::liberty::groups $group pg_pin] {ivdo::liberty::args $pin}] \
        [lmap pin [ivdo::liberty::pins $group] {ivdo::liberty::args $pin}] \
        [lmap node [ivdo::liberty::body $vref] {list [ivdo::liberty::name $node] [ivdo::liberty::body $node]}] \
        $maps
} -result {{VPWR VPB VGND VNB} {CLK A0 A1 A2 A3 A4 A5 A6 A7 VREF X} {{direction input} {capacitance 0.006}} {VPWR VPB VGND VNB}}

# ngspice output

# names a pick run must print
proc pick_names {} {
    lassign [ivdo::char::points::pick_script $::cell $::typical] script names
    return $names
}

# tests/cases/char_pick_log.txt is the output of ngspice -b, with the
# project's .spiceinit, on the pick deck of ivdo__fd_or8_1 at tt_025C_1v80
# that deck::header and deck::arc write for build/extracted: 18 side
# states, five measures each
test char-log-complete {the stored pick log gives every measure} -body {
    set log [slurp [file join $cases char_pick_log.txt]]
    dict size [ivdo::ngspice::check pick [file join $cases] $log 0 [pick_names]]
} -result 90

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

# energy baselines: the static power before the ramp over the guard, the
# lesser of the two states' over the ramp, the settled state's after it.
# Window 5 ns, ramp 1 ns, guard 10 ps, integral 100 fJ.
proc edge {before after {window 5e-9} {ramp 1e-9}} {
    format %.4f [expr {1e12 * [ivdo::char::points::edge_energy 1e-13 $window $ramp $before $after]}]
}

test char-energy-into-static {a state of 20 uW after the edge counts from the ramp's end} -body {
    edge 0 2e-5
} -result 0.0202

test char-energy-out-of-static {a state of 20 uW before the edge counts over the guard alone} -body {
    edge 2e-5 0
} -result 0.0998

test char-energy-ramp-lesser {over the ramp the lesser static power counts, in both orders} -body {
    list [edge 1e-5 2e-5] [edge 2e-5 1e-5]
} -result {0.0101 0.0499}

test char-energy-window-at-limit {a window of the guard and ramp alone leaves no rest} -body {
    edge 2e-5 2e-5 1.01e-9 1e-9
} -result 0.0798

test char-energy-window-short {a window just under the guard and ramp is an error} -body {
    edge 0 0 1.009e-9 1e-9
} -returnCodes error -result {points: edge window 1.009e-9 s is shorter than its guard and ramp}

test char-energy-ramp-garbled {a ramp that is no time is an error} -body {
    edge 0 0 5e-9 x
} -returnCodes error -result {points: edge ramp 'x' is not a positive time}

proc leak_measures {} {
    set leaks {}
    for {set i 0} {$i < [llength [dict get [ivdo::char::cells::get $::cell] leakage]]} {incr i} {
        dict set leaks leak_$i 1e-12
    }
    return $leaks
}
proc pin_plan {} {
    set entries [lrepeat [expr {$ivdo::char::grid::middle + 1}] [list i0 2e-9 3e-9 1e-9]]
    return [dict create arcs {} held {} pins [dict create A0 $entries] sides [dict create A0 {}]]
}
proc pin_measures {w0 wr wf} {
    return [dict merge [leak_measures] [dict create i0_qr -1e-15 i0_qf 1e-15 \
        i0_er 1e-13 i0_ef 2e-13 i0_w0 $w0 i0_wr $wr i0_wf $wf]]
}

# rise: 100 fJ - 20 uW x (2 ns - 10 ps - 1 ns) = 80.2 fJ; fall: 200 fJ
# - 20 uW x 10 ps - 0 = 199.8 fJ; the second pair in the other order
test char-energy-pin-edges {a pin's rise and fall each take their own states} -body {
    set into [dict get [ivdo::char::points::figures $cell $typical [pin_plan] [pin_measures 0 2e-5 0]] pins]
    set out [dict get [ivdo::char::points::figures $cell $typical [pin_plan] [pin_measures 2e-5 0 2e-5]] pins]
    lmap pins [list $into $out] {
        list [format %.4f [lindex [dict get $pins A0 rise_power] 0]] [format %.4f [lindex [dict get $pins A0 fall_power] 0]]
    }
} -result {{0.0802 0.1998} {0.0998 0.1602}}

test char-energy-pin-missing {a pin point without its static power before the rise is an error} -body {
    ivdo::char::points::figures $cell $typical [pin_plan] [dict remove [pin_measures 0 0 0] i0_w0]
} -returnCodes error -result {points: measure i0_w0 missing from the run}

test char-energy-pin-garbled {a settled power that is no number is an error} -body {
    ivdo::char::points::figures $cell $typical [pin_plan] [pin_measures 0 0 nan]
} -returnCodes error -result {points: measure i0_wf is 'nan', not a number}

# CLK fall into a state of 20 uW: 100 fJ - 20 uW x (1 ns - 10 ps - 0.5 ns)
test char-energy-arc-edges {an arc's energy takes the static power before and after its edge} -body {
    set plan [dict create arcs [list [dict create pin CLK edge fall type falling_edge side {} \
        points [list [lrepeat [llength $ivdo::char::grid::loads] [list a0 1e-9 0.5e-9]]]]] pins {} held {}]
    set arc [lindex [dict get [ivdo::char::points::figures $cell $typical $plan \
        [dict merge [leak_measures] [dict create a0_d 1e-10 a0_s 1e-10 a0_e 1e-13 a0_wb 0 a0_w 2e-5]]] arcs] 0]
    format %.4f [lindex [dict get $arc energy] 0 0]
} -result 0.0902

test char-energy-deck-statics {the arc deck reads the supply before its edge and at its end, the pin deck before and after each edge} -body {
    set point [dict create id a0 pin A0 edge rise transition 0.07 load 0.02 high {}]
    set arc [ivdo::char::deck::arc $cell $typical $point]
    set text [join [dict get $arc lines] \n]
    regexp {tran \S+ (\S+) } $text - stop
    regexp {a0_w find supply at=(\S+)} $text - at
    regexp {a0_wb find supply at=(\S+)} $text - quiet
    regexp {trig v\(A0\) val=\S+ rise=1 td=(\S+)} $text - edge
    set pin [ivdo::char::deck::pin $cell $typical [dict create id i0 pin A0 transition 0.07 high {}]]
    list [format %.3g [expr {($stop - $at) * 1e12}]] [format %.3g [expr {($edge - $quiet) * 1e12}]] \
        [llength [lsearch -all -regexp [dict get $pin lines] {^meas tran i0_w[0rf] find supply}]]
} -result {10 50 3}

# side state of a pin's energy
test char-pin-high-fd {fd takes its data inputs' energy in precharge} -body {
    list [ivdo::char::cells::pin_high $cell A0] [ivdo::char::cells::pin_high $cell CLK]
} -result {{} {}}

test char-pin-high-dfd {dfd takes each data input's energy in evaluation beside another input} -body {
    list [ivdo::char::cells::pin_high $dfd A0] [ivdo::char::cells::pin_high $dfd A3] \
        [ivdo::char::cells::pin_high $dfd CLK]
} -result {{CLK A1} {CLK A0} {}}

test char-pin-side-garbled {a pin side that is neither state is refused} -setup {
    dfd_with pin_side evaluation
} -body {
    ivdo::char::cells::get $dfd
} -cleanup {
    dfd_restore
} -returnCodes error -match glob -result {*pin_side of ivdo__dfd_or8_1 is 'evaluation', not precharge or evaluated*}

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

# One batch run at tt on the extracted dfd netlist gives the two energy
# decks below one after the other, so the models load once: the A0 pin
# deck first, then the A0 to X deck on the same circuit with its sources
# altered. A constant source is a flat pwl that the second deck alters,
# and A1, tied to ground in a deck of its own, is a source at 0 V there.
# Against the two decks run apart, every measure agreed to the six digits
# that ngspice prints.
proc dfd_energy_run {} {
    if {[info exists ::dfd_energy]} {
        return $::dfd_energy
    }
    set vdd [ivdo::corners::field $::typical vdd]
    set ramp [ivdo::char::grid::ramp 0.1225e-9]
    set netlist [built [file join $::root build extracted $::dfd.spice]]
    set pin_a0 "pwl(0 0 1n 0 [expr {1e9 + $ramp * 1e18}]e-18 $vdd 4n $vdd [expr {4e9 + $ramp * 1e18}]e-18 0)"
    set arc_a0 "0 0 1.2e-9 0 [format %.17g [expr {1.2e-9 + $ramp}]] $vdd"
    set arc_clk "0 0 0.2e-9 0 [format %.17g [expr {0.2e-9 + $ramp}]] $vdd"
    set power "let p = -($vdd * i(vvdd) + 1.1 * i(vvref))"
    set lines [list "* dfd A0 energy and A0 to X energy, second decks" \
        {*}[ivdo::corners::deck_lines $::typical] \
        ".include \"$netlist\"" \
        "xdut a0 a1 0 0 0 0 0 0 clk 0 0 vdd vdd vref x $::dfd" \
        "vvdd vdd 0 $vdd" "vvref vref 0 1.1" "vclk clk 0 pwl(0 $vdd 1 $vdd)" \
        "va1 a1 0 pwl(0 $vdd 1 $vdd)" "va0 a0 0 $pin_a0" "cx x 0 5f" ".control"]

    # A0 pin: CLK and A1 high, A0 rising at 1 ns and falling at 4 ns
    lappend lines "tran 1p 7n 0 5p" $power \
        "meas tran e_rise integ p from=0.99n to=3.99n" \
        "meas tran e_fall integ p from=3.99n to=6.99n" \
        "meas tran p_before find p at=0.95n" \
        "meas tran p_mid find p at=3.95n"

    # A0 to X: A1 low, CLK rising at 0.2 ns and A0 at 1.2 ns, 9.15 fF
    lappend lines "alter @vclk\[pwl\] = \[ $arc_clk \]" \
        "alter @va1\[pwl\] = \[ 0 0 1 0 \]" \
        "alter @va0\[pwl\] = \[ $arc_a0 \]" \
        "alter cx = 9.15f" \
        "tran 1p 21.2n 0 5p" $power \
        "meas tran e_all integ p from=1.19n to=21.19n" \
        "meas tran x_end find v(x) at=21.19n" ".endc" ".end"
    set ::dfd_energy [ivdo::ngspice::run [file join $::build dfd_energy] dfd_energy \
        [join $lines \n] {e_rise e_fall p_before p_mid e_all x_end}]
    return $::dfd_energy
}

# dfd data-input energy, which signoff does not simulate again: the
# Liberty's rise and fall power of A0 at 0.1225 ns against a deck written
# here, with CLK and A1 high, A0 rising at 1 ns and falling at 4 ns, each
# edge's supply energy over 3 ns less the static power before it. A
# factor of 2, a swapped edge or a lost window misses by more than the
# 0.15 fJ allowed, on figures of about 0.45 fJ.
test char-dfd-pin-energy {dfd A0 energy is within 0.15 fJ of a deck of its own} -body {
    set library [ivdo::liberty::read [built [file join $root build lib ivdo__$typical.lib]]]
    set pin [ivdo::liberty::pin [ivdo::liberty::cell $library $dfd] A0]
    set power [lindex [ivdo::liberty::groups $pin internal_power] 0]
    set when [ivdo::liberty::attribute $power when]
    set liberty {}
    foreach edge {rise_power fall_power} {
        set table [ivdo::liberty::table [lindex [ivdo::liberty::groups $power $edge] 0] $library]
        lappend liberty [expr {1e3 * [lindex [dict get $table values] 0 2]}]
    }
    set measures [dfd_energy_run]
    set deck_energy [list \
        [expr {1e15 * ([dict get $measures e_rise] - [dict get $measures p_before] * 3e-9)}] \
        [expr {1e15 * ([dict get $measures e_fall] - [dict get $measures p_mid] * 3e-9)}]]
    set off {}
    foreach a $liberty b $deck_energy edge {rise fall} {
        if {abs($a - $b) > 0.15} {
            lappend off "$edge [format %.3f $a] against [format %.3f $b] fJ"
        }
    }
    list $when $off
} -result {CLK&A1&!A2&!A3&!A4&!A5&!A6&!A7 {}}

# dfd internal energy of X from A0's rise, which signoff does not simulate
# again either: the Liberty at 0.1225 ns and 9.15 fF against a deck written
# here, CLK rising at 0.2 ns and A0 at 1.2 ns, the supply's energy over
# 20 ns less the load's C VDD squared. Both states draw under 1 nW (their
# leakage), under 0.02 fJ over the window, so no static term is taken;
# 1 ns after CLK the cell still draws 0.35 uW settling from the clock's
# edge. A factor of 2 or a lost load term misses the 10 % allowed.
test char-dfd-arc-energy {dfd A0 to X energy is within 10 % of a deck of its own} -body {
    set library [ivdo::liberty::read [built [file join $root build lib ivdo__$typical.lib]]]
    set x [ivdo::liberty::pin [ivdo::liberty::cell $library $dfd] X]
    set liberty ""
    foreach power [ivdo::liberty::groups $x internal_power] {
        if {[ivdo::liberty::attribute $power related_pin] eq "A0"} {
            set table [ivdo::liberty::table [lindex [ivdo::liberty::groups $power rise_power] 0] $library]
            set liberty [expr {1e3 * [lindex [dict get $table values] 2 2]}]
        }
    }
    if {$liberty eq ""} {
        error "no A0 energy of X in the Liberty"
    }
    set vdd [ivdo::corners::field $typical vdd]
    set measures [dfd_energy_run]
    if {[dict get $measures x_end] < 0.99 * $vdd} {
        error "X at [dict get $measures x_end] V at the window's end, not settled"
    }
    set deck_energy [expr {1e15 * ([dict get $measures e_all] - 9.15e-15 * $vdd * $vdd)}]
    set error [expr {abs($liberty - $deck_energy) / abs($deck_energy)}]
    expr {$error <= 0.10 ? "within" : "[format %.2f $liberty] against [format %.2f $deck_energy] fJ"}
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

# VREF's capacitance by the characteriser's steps against the imaginary
# part of VREF's current in an AC run at 10 MHz, on the dfd schematic at
# tt in the same state. The steps span 1.05 V to 1.15 V and the AC run
# takes the slope at 1.1 V, so the two differ only by the curvature of the
# charge over those 100 mV; a lost window or a wrong step is off by half.
test char-vref-capacitance {VREF capacitance is within 5 % of an AC run} -body {
    set block [ivdo::char::deck::held $dfd $typical [dict create id h pin VREF]]
    set ac [dict create lines [list \
        "alter @v_VREF\[acmag\] = 1" \
        "ac lin 1 1e7 1e7" \
        "let h_ac = -imag(i(v_VREF)) / (2 * pi * 1e7)" \
        "print h_ac" \
        "destroy all"]]
    set deck [ivdo::char::deck::assemble \
        [ivdo::char::deck::header $dfd $typical $schematic "VREF capacitance two ways"] \
        [list $block $ac]]
    set measures [ivdo::ngspice::run [file join $build vref] vref $deck {h_qr h_qf h_ac}]
    set steps [lindex [ivdo::char::points::held_capacitance $dfd VREF $measures h \
        [dict get $block step]] 2]
    set small [expr {[dict get $measures h_ac] * 1e12}]
    set error [expr {abs($steps - $small) / $small}]
    expr {$error <= 0.05 ? "within" : "off by [format %.1f [expr {100 * $error}]] %"}
} -result within

cleanupTests
