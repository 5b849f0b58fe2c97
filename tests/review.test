# ==========================================================================
#  review.test -- review run decks and the keeper-off netlist
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
set build [file join $root build test review]
set kit   [file join $cases review_kit]
source [file join $root bench review run.tcl]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# PDK_ROOT and PDK as found, put back after each test
set saved [dict create]
foreach name {PDK_ROOT PDK} {
    if {[info exists env($name)]} {
        dict set saved $name $env($name)
    }
}
proc restore {} {
    foreach name {PDK_ROOT PDK} {
        if {[dict exists $::saved $name]} {
            set ::env($name) [dict get $::saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

# fields that differ between two netlists, line by line
proc differences {committed derived} {
    set before [split $committed \n]
    set after  [split $derived \n]
    if {[llength $before] != [llength $after]} {
        return "line counts [llength $before] and [llength $after]"
    }
    set found {}
    foreach one $before two $after {
        set old [regexp -all -inline {\S+} $one]
        set new [regexp -all -inline {\S+} $two]
        if {[llength $old] != [llength $new]} {
            lappend found [list [lindex $old 0] fields [llength $old] [llength $new]]
            continue
        }
        set index 0
        foreach field $old other $new {
            if {$field ne $other} {
                lappend found [list [lindex $old 0] $index $field $other]
            }
            incr index
        }
    }
    return $found
}

# bodies of bench/review by file name
proc bodies {} {
    set found [dict create]
    foreach path [lsort [glob -directory [file join $::root bench review] *.spice]] {
        dict set found [file tail $path] [slurp $path]
    }
    return $found
}

# decks

test review-deck-lines {deck holds .lib from PDK_ROOT, the corner's section, temp and vdd} -setup {
    set env(PDK_ROOT) $kit
    set env(PDK) sky130A
} -body {
    split [ivdo::review::deck case3_dfd_prehigh case3_dfd_prehigh.spice ss_100C_1v60] \n
} -cleanup restore -result [list \
    "ivdo review case3_dfd_prehigh at ss_100C_1v60" \
    ".lib $kit/sky130A/libs.tech/combined/sky130.lib.spice ss" \
    ".temp 100" \
    ".param vdd=1.60" \
    ".include $root/bench/review/case3_dfd_prehigh.spice" \
    ".end" \
    ""]

test review-deck-every-run {every run's deck carries its corner from the corner table} -setup {
    set env(PDK_ROOT) $kit
    unset -nocomplain env(PDK)
} -body {
    set library [file join $kit sky130A libs.tech combined sky130.lib.spice]
    set wrong {}
    set names {}
    foreach entry $ivdo::review::runs {
        lassign $entry name body corner
        lappend names $name
        set corner [ivdo::corners::get $corner]
        set lines [split [ivdo::review::deck $name $body [lindex $entry 2]] \n]
        set wanted [list ".lib $library [dict get $corner process]" \
            ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"]
        if {[lrange $lines 1 3] ne $wanted} {
            lappend wrong $name [lrange $lines 1 3]
        }
    }
    list [llength $names] [llength [lsort -unique $names]] $wrong
} -cleanup restore -result {13 13 {}}

test review-deck-pdk-root-empty {PDK_ROOT at an empty folder fails} -setup {
    set empty [file join $build empty]
    file delete -force $empty
    file mkdir $empty
    set env(PDK_ROOT) $empty
    set env(PDK) sky130A
} -body {
    ivdo::review::deck case3_dfd_prehigh case3_dfd_prehigh.spice ss_100C_1v60
} -cleanup restore -returnCodes error \
    -match glob -result {corners: model library */build/test/review/empty/sky130A/libs.tech/combined/sky130.lib.spice not found}

test review-deck-unknown-corner {corner missing from the corner table fails} -setup {
    set env(PDK_ROOT) $kit
    set env(PDK) sky130A
} -body {
    ivdo::review::deck case3_dfd_prehigh case3_dfd_prehigh.spice xx_025C_1v80
} -cleanup restore -returnCodes error -match glob -result {corners: unknown corner 'xx_025C_1v80'*}

test review-deck-wrong-kit {kit other than the corner table's fails} -setup {
    set env(PDK_ROOT) $kit
    set env(PDK) nokit
} -body {
    ivdo::review::deck case3_dfd_prehigh case3_dfd_prehigh.spice ss_100C_1v60
} -cleanup restore -returnCodes error \
    -result {kit: PDK names kit 'nokit', but the cells are made for sky130A}

test review-kit-root-unset {PDK_ROOT unset fails; make alone holds the default} -setup {
    unset -nocomplain env(PDK_ROOT)
} -body {
    ivdo::kit::root
} -cleanup restore -returnCodes error -result {kit: PDK_ROOT is not set; make sets it}

test review-kit-root-empty {PDK_ROOT empty fails as unset} -setup {
    set env(PDK_ROOT) ""
} -body {
    ivdo::kit::path libs.tech
} -cleanup restore -returnCodes error -result {kit: PDK_ROOT is not set; make sets it}

test review-deck-missing-body {body file missing fails} -setup {
    set env(PDK_ROOT) $kit
    set env(PDK) sky130A
} -body {
    ivdo::review::deck case9 no_such_body.spice tt_025C_1v80
} -cleanup restore -returnCodes error -match glob -result {review: run case9: body */bench/review/no_such_body.spice not found}

test review-run-unknown {unknown run name fails before any run} -body {
    ivdo::review::run [file join $build unknown] {case9_no_such_run}
} -returnCodes error -match glob -result {review: unknown run 'case9_no_such_run' (known: case1_dfd_long_eval *)}

test review-expand {<a|b> alternatives written out} -body {
    ivdo::review::expand {x<1|2>_<a|b> plain}
} -result {x1_a x1_b x2_a x2_b plain}

# bodies

test review-bodies-no-kit {no body holds a .lib line or a kit path} -body {
    set kit_root [string map {. \\.} [ivdo::kit::root]]
    set found {}
    dict for {name text} [bodies] {
        foreach line [split $text \n] {
            if {[regexp -nocase "^\\s*\\.lib\\M|libs\\.tech|$kit_root|sky130A" $line]} {
                lappend found $name $line
            }
        }
    }
    set found
} -result {}

test review-bodies-one-netlist {subcircuits defined only in the sketch files} -body {
    set defined {}
    dict for {name text} [bodies] {
        set names {}
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line - subckt]} {
                lappend names $subckt
            }
        }
        if {[llength $names] > 0} {
            lappend defined $name $names
        }
    }
    set defined
} -result {ccd_or8_sketch.spice {ccd_sense ccd_or8_sketch} dfd_or8_sketch.spice {dfd_or8_sketch dfd_or8_nor_sketch}}

test review-bodies-includes {case 4 and case 5 bodies include the one shared netlist} -body {
    set found {}
    set texts [bodies]
    foreach name {case4_ccd_mirror.spice xcheck_case4_mirror_dcsweep.spice
            case5_fd_hold.spice xcheck_case5_leak.spice} {
        set includes {}
        foreach line [split [dict get $texts $name] \n] {
            if {[regexp -nocase {^\s*\.include\s+(\S+)} $line - path]} {
                lappend includes $path
            }
        }
        lappend found $name $includes
    }
    set found
} -result {case4_ccd_mirror.spice ccd_or8_sketch.spice xcheck_case4_mirror_dcsweep.spice ccd_or8_sketch.spice case5_fd_hold.spice ../fd_or8_keeper_off.spice xcheck_case5_leak.spice ../fd_or8_keeper_off.spice}

# keeper-off netlist

test review-keeper-off-differences {only the subcircuit name and XMKEEP's gate differ} -body {
    set committed [slurp [file join $root cells ivdo__fd_or8_1.spice]]
    differences $committed [ivdo::review::keeper_off $committed]
} -result {{* 1 ivdo__fd_or8_1 fd_or8_keeper_off} {.subckt 1 ivdo__fd_or8_1 fd_or8_keeper_off} {XMKEEP 2 X VPWR} {.ends 1 ivdo__fd_or8_1 fd_or8_keeper_off}}

test review-keeper-off-none {netlist without an XMKEEP line fails} -body {
    ivdo::review::keeper_off [slurp [file join $cases review_no_keeper.spice]]
} -returnCodes error -result {review: 0 XMKEEP lines in the ivdo__fd_or8_1 netlist, not one}

test review-keeper-off-two {netlist with two XMKEEP lines fails} -body {
    ivdo::review::keeper_off [slurp [file join $cases review_two_keepers.spice]]
} -returnCodes error -result {review: 2 XMKEEP lines in the ivdo__fd_or8_1 netlist, not one}

test review-keeper-off-file {run root file includes the committed cell and holds the copy} -body {
    set path [ivdo::review::shared [file join $build shared]]
    set committed [file join $root cells ivdo__fd_or8_1.spice]
    set lines [split [slurp $path] \n]
    list [file tail $path] [lindex $lines 1] \
        [expr {[join [lrange $lines 3 end] \n] eq [ivdo::review::keeper_off [slurp $committed]]}]
} -result [list fd_or8_keeper_off.spice ".include $root/cells/ivdo__fd_or8_1.spice" 1]

# ngspice driver

# stand-in ngspice named NAME in cases, put first on PATH, or alone on it
proc stand_in {name {alone 0}} {
    set bin [file join $::build bin_[file rootname $name]]
    file mkdir $bin
    file copy -force [file join $::cases $name] [file join $bin ngspice]
    file attributes [file join $bin ngspice] -permissions 0755
    set ::kept_path $::env(PATH)
    if {$alone} {
        set ::env(PATH) $bin
    } else {
        set ::env(PATH) $bin:$::kept_path
    }
    array unset ::auto_execs ngspice
}

proc stand_in_off {} {
    set ::env(PATH) $::kept_path
    array unset ::auto_execs ngspice
}

# N runs of an empty deck, each expecting the stand-in's measure
proc quick_runs {count} {
    set runs {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend runs [list run$index {} middle]
    }
    return $runs
}

# passed runs among the outcomes
proc passed {outcomes} {
    set count 0
    dict for {name outcome} $outcomes {
        incr count [dict get $outcome ok]
    }
    return $count
}

# The stand-in prints its measure at once. The count of runs in flight
# does not hang on their speed, because parallel starts jobs runs before
# it waits for the first to end.
test review-driver-peak-jobs {5 runs at job count 3 have 3 in flight at most} -setup {
    stand_in ngspice_measure.sh
} -body {
    set outcomes [ivdo::ngspice::parallel [file join $build peak_jobs] [quick_runs 5] 3]
    list [ivdo::ngspice::peak] $ivdo::ngspice::running [passed $outcomes]
} -cleanup stand_in_off -result {3 0 5}

test review-driver-peak-cap {cap + 1 runs at the cap have the cap in flight at most} -setup {
    stand_in ngspice_measure.sh
    set cap $ivdo::ngspice::cap
} -body {
    set outcomes [ivdo::ngspice::parallel [file join $build peak_cap] [quick_runs [expr {$cap + 1}]] $cap]
    list [ivdo::ngspice::peak] $ivdo::ngspice::running [passed $outcomes]
} -cleanup stand_in_off -result [list $ivdo::ngspice::cap 0 [expr {$ivdo::ngspice::cap + 1}]]

test review-driver-past-cap {job count of cap + 1 fails, naming the cap} -setup {
    stand_in ngspice_measure.sh
    set cap $ivdo::ngspice::cap
} -body {
    ivdo::ngspice::parallel [file join $build past_cap] [quick_runs 2] [expr {$cap + 1}]
} -cleanup stand_in_off -returnCodes error \
    -result "ngspice: job count [expr {$ivdo::ngspice::cap + 1}] is over the cap of $ivdo::ngspice::cap runs at once"

# With the stand-in alone on PATH, env is not found and no run starts.
test review-driver-peak-no-start {runs that fail to start are never in flight} -setup {
    stand_in ngspice_measure.sh 1
} -body {
    set outcomes [ivdo::ngspice::parallel [file join $build no_start] [quick_runs 3] 2]
    set failures {}
    dict for {name outcome} $outcomes {
        set log [slurp [file join [dict get $outcome folder] ngspice.log]]
        lappend failures [expr {[string match "*: exit status 127" [dict get $outcome error]]
            && [string match "cannot start ngspice: *" $log]}]
    }
    list [ivdo::ngspice::peak] $ivdo::ngspice::running [passed $outcomes] $failures
} -cleanup stand_in_off -result {0 0 0 {1 1 1}}

test review-driver-stderr {a warning on stderr does not split a measure} -setup {
    stand_in ngspice_stderr.sh
} -body {
    set outcome [dict get [ivdo::ngspice::parallel [file join $build stderr] \
        {{split {} i16_qf}} 1] split]
    list [dict get $outcome ok] [dict get $outcome measures i16_qf]
} -cleanup stand_in_off -result {1 7.02929e-16}

# BSIM4 model check

# ngspice-45 output for a size its BSIM4 check rejects, written by
# tests/cases/bsim4_check.sh. ngspice exited 0, the status given here.
set bsim4 [file join $here fixtures bsim4_check]

test review-driver-bsim4-check {the model check's real output fails the run} -body {
    ivdo::ngspice::check bsim4 $bsim4 [slurp [file join $bsim4 stdout.txt]] 0 {} \
        [slurp [file join $bsim4 stderr.txt]]
} -returnCodes error \
    -match glob -result {ngspice: run bsim4 (*): *Fatal error: detected during BSIM4v5.5.0 parameter checking for*}

test review-driver-bsim4-pattern {the BSIM4 pattern alone matches the check's own line} -body {
    set pattern [lsearch -inline -glob $ivdo::ngspice::failures *bsim4*]
    set found {}
    foreach line [split [slurp [file join $bsim4 stderr.txt]] \n] {
        if {[regexp -nocase -- $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    set found
} -result {{Fatal error: detected during BSIM4v5.5.0 parameter checking for}}

# Without its BSIM4 and Fatal lines the output still holds no measure and
# the aborted analysis.
test review-driver-bsim4-cut {the output less its BSIM4 and Fatal lines still fails} -body {
    set cut {}
    foreach line [split [slurp [file join $bsim4 stderr.txt]] \n] {
        if {![regexp -nocase {bsim4|fatal} $line]} {
            lappend cut $line
        }
    }
    ivdo::ngspice::check bsim4_cut $bsim4 [slurp [file join $bsim4 stdout.txt]] 0 {} \
        [join $cut \n]
} -returnCodes error -match glob -result {ngspice: run bsim4_cut (*): op simulation(s) aborted}

# The line is ngspice-45's, read from its binary, for a run folder where
# the model check cannot write its log.
test review-driver-check-skipped {a skipped model check fails the run} -body {
    ivdo::ngspice::check skipped $bsim4 "middle = 0.9\n" 0 {middle} \
        "Can't open log file. Parameter checking skipped."
} -returnCodes error -match glob -result {ngspice: run skipped (*): Can't open log file. Parameter checking skipped.}

cleanupTests
