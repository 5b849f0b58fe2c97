# ==========================================================================
#  dfd.test -- dfd circuit study driver: variants, verdicts, runs, table
# ==========================================================================

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
set build [file join $root build test dfd]
source [file join $root bench dfd_study.tcl]
file mkdir $build

proc variants {name} {
    ivdo::dfd::variants [file join $::cases dfd_variants_$name.tcl]
}

# ==========================================================================
#  variants
# ==========================================================================

test dfd-variants-good {two variants with their forms, rules and changes} -body {
    set found [variants good]
    list [dict keys $found] [dict get $found header vref] [dict get $found wide sizes]
} -result {{wide header} vdd-0.5 {MN nfet 1.00 0.15}}

test dfd-variants-missing {a missing variants file is an error} -body {
    variants nowhere
} -returnCodes error -match glob -result {*cannot read variants *dfd_variants_nowhere.tcl}

test dfd-variants-garbled {a variant line short of its note is an error} -body {
    variants garbled
} -returnCodes error -match glob -result {*dfd_variants_garbled.tcl:5: expected 'variant NAME FORM VREF SIZES EDITS NOTE'}

test dfd-variants-twice {a name given twice is an error} -body {
    variants twice
} -returnCodes error -match glob -result {*:6: variant same is given twice}

test dfd-variants-sizes {a size change short of a field is an error} -body {
    variants sizes
} -returnCodes error -match glob -result {*sizes of bad are not DEVICE KIND W L groups}

test dfd-variants-edit {an edit of one word is an error} -body {
    variants edit
} -returnCodes error -match glob -result {*edit '^XMN ' of bad is not {PATTERN REPLACEMENT}}

test dfd-variants-empty {a file with no variant is an error} -body {
    variants empty
} -returnCodes error -match glob -result {*holds no variant}

test dfd-variants-committed {the committed variants all write a schematic} -body {
    set found [ivdo::dfd::variants [file join $root bench dfd_variants.tcl]]
    set failed {}
    dict for {name variant} $found {
        if {[catch {ivdo::dfd::schematic $variant} message]} {
            lappend failed "$name: $message"
        }
    }
    list [expr {[dict size $found] > 20}] $failed
} -result {1 {}}

# ==========================================================================
#  schematics of variants
# ==========================================================================

test dfd-schematic-size {a size change reaches the device line} -body {
    set text [ivdo::dfd::schematic [dict get [variants good] wide]]
    regexp -line {^XMN .*$} $text line
    lrange $line end-1 end
} -result {w=1.00 l=0.15}

test dfd-schematic-added {an added line stands before .ends, and MP moves under it} -body {
    set lines [split [string trim [ivdo::dfd::schematic [dict get [variants good] header]]] \n]
    list [lindex [lindex $lines end-1] 0] [lindex [lindex $lines end] 0] \
        [lrange [lsearch -inline -regexp $lines {^XMP }] 0 3]
} -result {XMPH .ends {XMP X DYN XP}}

test dfd-schematic-noop {an edit that changes nothing is an error} -body {
    ivdo::dfd::schematic [dict create form ivdo__dfd_or8_1 sizes {} \
        edits {{{^XNONE } {XOTHER }}} vref 1.0 note {}]
} -returnCodes error -match glob -result {*edit '^XNONE ' changes nothing in ivdo__dfd_or8_1}

test dfd-schematic-form {a form that is no dfd form is an error} -body {
    ivdo::dfd::schematic [dict create form ivdo__fd_or8_1 sizes {} edits {} vref 1.0 note {}]
} -returnCodes error -match glob -result {*ivdo__fd_or8_1 is no dfd form of the size file}

test dfd-schematic-kind {a size change to an unknown kind is an error and leaves the size file's size} -body {
    set failed [catch {ivdo::dfd::schematic [dict create form ivdo__dfd_or8_1 \
        sizes {MN nofet 1.00 0.15} edits {} vref 1.0 note {}]} message]
    list $failed [string match "*unknown model 'nofet'*" $message] \
        [dict get [ivdo::sizes::get ivdo__dfd_or8_1 MN] w]
} -result {1 1 0.42}

test dfd-schematic-device {a size change of a device the form lacks is an error} -body {
    ivdo::dfd::schematic [dict create form ivdo__dfd_or8_ref sizes {MKEEP pfet 0.42 0.30} \
        edits {} vref 1.0 note {}]
} -returnCodes error -match glob -result {*no size for ivdo__dfd_or8_ref MKEEP}

# ==========================================================================
#  verdicts, just past each limit
# ==========================================================================

test dfd-verdict-max-inside {hold_x_pct of 9.999 meets its 10 % limit} -body {
    ivdo::dfd::verdict {hold_x_pct 9.999} hold_x_pct
} -result ok

test dfd-verdict-max-past {hold_x_pct of 10.001 misses its 10 % limit} -body {
    ivdo::dfd::verdict {hold_x_pct 10.001} hold_x_pct
} -result miss

test dfd-verdict-min-inside {x_high_pct of 90.001 meets its 90 % floor} -body {
    ivdo::dfd::verdict {x_high_pct 90.001} x_high_pct
} -result ok

test dfd-verdict-min-past {x_high_pct of 89.999 misses its 90 % floor} -body {
    ivdo::dfd::verdict {x_high_pct 89.999} x_high_pct
} -result miss

test dfd-verdict-leak-past {leak_evaluated_nw of 100.01 misses the static bound} -body {
    list [ivdo::dfd::verdict {leak_evaluated_nw 99.99} leak_evaluated_nw] \
        [ivdo::dfd::verdict {leak_evaluated_nw 100.01} leak_evaluated_nw]
} -result {ok miss}

test dfd-verdict-kick-past {x_kick_ns just past its 0.5 ns bound misses} -body {
    list [ivdo::dfd::verdict {x_kick_ns 0.499} x_kick_ns] \
        [ivdo::dfd::verdict {x_kick_ns 0.501} x_kick_ns]
} -result {ok miss}

test dfd-verdict-ratio-past {tp_ratio just past three times fd's misses} -body {
    list [ivdo::dfd::verdict {tp_ratio 2.999} tp_ratio] \
        [ivdo::dfd::verdict {tp_ratio 3.001} tp_ratio]
} -result {ok miss}

test dfd-verdict-absent {a figure the run did not print has no verdict} -body {
    ivdo::dfd::verdict {tp_ps 300} hold_x_pct
} -result -

test dfd-verdict-una-top {una_mv missing beside una_top_mv misses, missing alone has no verdict} -body {
    list [ivdo::dfd::verdict {una_top_mv -67.8} una_mv] [ivdo::dfd::verdict {tp_ps 300} una_mv]
} -result {miss -}

test dfd-verdict-unknown {a figure with no limit is an error} -body {
    ivdo::dfd::verdict {tp_ps 300} tp_ps
} -returnCodes error -match glob -result {*no limit on tp_ps}

# ==========================================================================
#  bench output and delay ratios
# ==========================================================================

test dfd-figures-good {name = value lines give a dict} -body {
    ivdo::dfd::figures "tp_ps = 300\nhold_x_pct = 0.1\n"
} -result {tp_ps 300 hold_x_pct 0.1}

test dfd-figures-garbled {a stray line is an error} -body {
    ivdo::dfd::figures "tp_ps = 300\ndeck loaded\n"
} -returnCodes error -match glob -result {*bench line 'deck loaded' is not 'name = value'}

test dfd-figures-nan {a value that is no number is an error} -body {
    ivdo::dfd::figures "tp_ps = nan\n"
} -returnCodes error -match glob -result {*tp_ps is 'nan', not a finite number}

test dfd-figures-empty {no figure at all is an error} -body {
    ivdo::dfd::figures ""
} -returnCodes error -match glob -result {*printed no figure}

test dfd-ratio {tp_ratio is the delay over fd's at the same corner, failed runs kept} -body {
    set results [ivdo::dfd::ratios [dict create \
        {fd tt} {tp_ps 200} {fd ss} {tp_ps 300} \
        {a tt} {tp_ps 500} {a ss} {error "UNA bracket fails" {tp_ps 600}}]]
    list [dict get $results {a tt} tp_ratio] [lindex [dict get $results {a ss}] 2]
} -result {2.5 {tp_ps 600 tp_ratio 2.0}}

test dfd-ratio-no-fd {a corner whose fd run failed is an error} -body {
    ivdo::dfd::ratios [dict create {fd tt} {error "broke" {}} {a tt} {tp_ps 500}]
} -returnCodes error -match glob -result {*the fd run at tt failed: broke}

# ==========================================================================
#  runs side by side
# ==========================================================================

proc stand_in {key name args} {
    list $key [file join $::build $key] \
        [list [info nameofexecutable] [file join $::cases dfd_bench_$name.tcl] {*}$args]
}

test dfd-pool {runs keep their own figures; a failed one keeps its reason and what it printed} -body {
    set results [ivdo::dfd::pool [list [stand_in a ok 300] [stand_in b fail] \
        [stand_in c ok 500] [stand_in d garbled]] 2]
    list [dict get $results a] [dict get $results c] [dict get $results b] \
        [string match "*bench line 'deck loaded'*" [lindex [dict get $results d] 1]]
} -result {{tp_ps 300 hold_x_pct 0.5} {tp_ps 500 hold_x_pct 0.5} {error {study: figures: UNA bracket fails} {tp_ps 400}} 1}

test dfd-pool-cap {a job count one over the ngspice cap is refused} -body {
    ivdo::dfd::pool [list [stand_in z ok 1]] [expr {$ivdo::ngspice::cap + 1}]
} -returnCodes error -match glob -result {*jobs 17 is over the cap of 16 runs at once}

test dfd-pool-unwritable {a run whose figures cannot be written fails alone} -setup {
    file delete -force [file join $build w1]
    file mkdir [file join $build w1 figures.txt]
} -body {
    set results [ivdo::dfd::pool [list [stand_in w1 ok 300] [stand_in w2 ok 400]] 2]
    list [lindex [dict get $results w1] 0] \
        [string match "*writing figures.txt*" [lindex [dict get $results w1] 1]] \
        [dict get $results w2 tp_ps]
} -cleanup {
    file delete -force [file join $build w1]
} -result {error 1 400}

test dfd-pool-jobs {a job count of 0 is refused} -body {
    ivdo::dfd::pool [list [stand_in z ok 1]] 0
} -returnCodes error -match glob -result {*jobs '0' is not a positive count}

# ==========================================================================
#  table and command line
# ==========================================================================

test dfd-table {a miss is marked and counted, a failed run keeps its figures and reason} -body {
    set variants [dict create a {vref 1.0}]
    set results [dict create \
        {a tt_025C_1v80} {tp_ps 300 tp_ratio 1.5 hold_x_pct 12} \
        {a ss_100C_1v60} {error "UNA bracket fails" {tp_ps 600 tp_ratio 2.0 hold_x_pct 1}}]
    set lines [lrange [split [ivdo::dfd::table $variants $results {tt_025C_1v80 ss_100C_1v60}] \n] end-1 end]
    list [lindex [lindex $lines 0] 5] [lindex [lindex $lines 0] end] \
        [lindex [lindex $lines 1] 5] [string match "*0 error: UNA bracket fails" [lindex $lines 1]]
} -result {12* 1 1 1}

test dfd-table-una-top {a run whose UNA difference stays negative up to VDD misses una_mv} -body {
    set variants [dict create a {vref vdd}]
    set results [dict create {a ss_100C_1v60} {tp_ps 1500 tp_ratio 4.8 una_top_mv -67.8}]
    set line [lindex [split [ivdo::dfd::table $variants $results {ss_100C_1v60}] \n] end]
    lrange $line end-2 end
} -result {-* -67.8 2}

test dfd-option-unknown {an unknown option stops the study} -body {
    ivdo::dfd::main {-out x -speed 2}
} -returnCodes error -match glob -result {*unknown option '-speed'*}

test dfd-option-no-value {an option without its value stops the study} -body {
    ivdo::dfd::main {-out}
} -returnCodes error -match glob -result {*option '-out' has no value*}

test dfd-corner-unknown {an unknown corner stops the study} -body {
    ivdo::dfd::main [list -out $build/corner -corners tt_025C_1v80,nokit_corner]
} -returnCodes error -match glob -result {*unknown corner 'nokit_corner'*}

test dfd-only-unknown {an unknown variant in -only stops the study} -body {
    ivdo::dfd::main [list -out $build/only -only lib,nosuch]
} -returnCodes error -match glob -result {*no variant 'nosuch'*}

cleanupTests
