# ==========================================================================
#  layout_driver.tcl -- Magic batch cases for the layout test
# ==========================================================================
# Run by Magic in batch mode from the repository root, with IVDO_BUILD the
# run folder, IVDO_CELLS ivdo__fd_or8_1 and IVDO_RULES_COPIES a list of
# case names and copies of layout/lib/rules.tcl, each with one value
# changed. Every case prints one line
#   ivdo-case NAME ok|error RESULT
# as a Tcl list; layout/build.tcl then builds the OR8 from cells/sizes.tcl
# and ends the session.

set cases [file dirname [file normalize [info script]]]
set root  [file dirname [file dirname $cases]]
source [file join $root layout lib load.tcl]

set build $env(IVDO_BUILD)
ivdo::layout::session

# one case on one line
proc case {name script} {
    set code [catch {uplevel #0 $script} result]
    puts [list ivdo-case $name [expr {$code ? "error" : "ok"}] $result]
}

# strip items at a pitch: a wide gate, then a narrow one
proc steps {pitch} {
    set x 0.29
    return [list \
        [list contact $x LEFT] \
        [list gate [expr {$x + $pitch}] WIDE 0.84 0.15] \
        [list contact [expr {$x + 2 * $pitch}] MIDDLE] \
        [list gate [expr {$x + 3 * $pitch}] NARROW 0.42 0.15] \
        [list contact [expr {$x + 4 * $pitch}] RIGHT]]
}

# cells by name
ivdo::sizes::load [file join $cases generator_sizes.tcl]
case or16 {ivdo::layout::build ivdo__fd_or16_1 $build}
case or7 {ivdo::layout::build ivdo__fd_or7_1 $build}
case or4_fingers {ivdo::layout::build ivdo__fd_or4_1 $build}
case keeper_wide {ivdo::layout::build ivdo__fd_or6_1 $build}
case bridge_misses {ivdo::layout::build ivdo__fd_or10_1 $build}
case ccd_not_built {ivdo::layout::build ivdo__ccd_or8_1 $build}
case dfd_m5_four {ivdo::layout::build ivdo__dfd_or4_1 $build}
case dfd_m3_nf {ivdo::layout::build ivdo__dfd_or6_1 $build}
case not_a_cell {ivdo::layout::build ivdo__inv_1 $build}
case ref_form {ivdo::layout::build ivdo__dfd_or8_ref $build}

# strips
load layout_scratch -silent
case strip_no_room {ivdo::draw::strip n 0.30 [steps 0.23]}
case strip_room {dict keys [dict get [ivdo::draw::strip n 0.30 [steps 0.34]] gate]}

# layer names: Magic itself only warns on an unknown one
case layer_unknown_paint {ivdo::draw::rect nolayer 0 0 1 1}
case layer_unknown_label {ivdo::row::net_label PROBE nolayer 0 0 1 1}
case layer_alias {ivdo::draw::layer polycont}

# gate columns
case gate_column_misaligned {ivdo::draw::gate_column {3.00 0.17 3.15 0.85} {3.05 1.60 3.20 2.56}}
case gate_column_aligned {ivdo::draw::gate_column {3.00 0.17 3.15 0.85} {3.00 1.60 3.15 2.56}}

# dfd primitives: fingers at and just past the band, implant hints, pads
case fingers_at {ivdo::dfd::fingers 1.30 0.65}
case fingers_past {ivdo::dfd::fingers 1.32 0.65}
case fingers_none {ivdo::dfd::fingers 1.00 0.001}
case hint_odd {ivdo::row::hint_rects HVTP {0 1.25 2}}
case hint_garbled {ivdo::row::hint_rects HVTP {0 1.25 x 2.72}}
case hint_empty_rect {ivdo::row::hint_rects HVTP {2 1.25 0 2.72}}
case hint_none {ivdo::row::hint_rects HVTP {}}
case hint_layer {ivdo::row::hint_rects NOPE {0 0 1 1}}
case hint_set {ivdo::row::hint_rects LVTN {1 0.19 2 1.05}; dict get [ivdo::row::implant_bands 3] LVTN}
case hint_reset {ivdo::row::hint_rects {} {}; dict keys [ivdo::row::implant_bands 3]}
case pad_shape {ivdo::dfd::pad {1 0.2 1.15 1} 1.075 1.3 round}
case track_on {ivdo::dfd::track met2 4.37}
case track_past {ivdo::dfd::track met2 4.375}
case track_layer {ivdo::dfd::track met5 4.37}

# the dfd OR8 from cells/sizes.tcl
ivdo::sizes::load [file join $root cells sizes.tcl]
case dfd {ivdo::layout::build ivdo__dfd_or8_1 $build}

# the OR8 under each changed rule copy, then the rules restored
foreach {name copy} $env(IVDO_RULES_COPIES) {
    source $copy
    case $name [list ivdo::layout::build ivdo__fd_or8_1 [file join $build $name]]
    source [file join $root layout lib rules.tcl]
}

# the shipped entry builds the OR8 and quits
puts "ivdo-cases done"
source [file join $root layout build.tcl]
