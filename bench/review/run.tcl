# ==========================================================================
#  run.tcl -- design review runs through the ngspice driver
# ==========================================================================

foreach part {corners.tcl ngspice.tcl} {
    source [file join [file dirname [file normalize [info script]]] .. .. sim $part]
}

namespace eval ivdo::review {
    variable here [file dirname [file normalize [info script]]]
    variable top  [file dirname [file dirname $here]]

    # committed cell and its keeper-off copy
    variable cell   ivdo__fd_or8_1
    variable unkept fd_or8_keeper_off

    # Expected measures are written with <a|b> for alternatives, so
    # x_<1us|1ms>_pct stands for x_1us_pct and x_1ms_pct.
    variable mn     <0p42|1p00|2p00|4p00>
    variable ratio  <4p0|3p5|3p2|3p15|3p1|3p0|2p0>
    variable point  <0|1|2|3|4|5|6|7|8|9|10>
    variable hold   {vdd_v hold_x_pct hold_x_settled_pct dyn_kept_end_mv
                     leg_leak_na t_flip_us x_unkept_end_pct}
    variable leak   [list vdd_v leg_leak_op_na foot_op_mv dyn_unk_drain_vdd_na \
                         v_switch_mv dyn_unk_drain_switch_na \
                         point${point}_<dyn_mv|c_dyn_ff|drain_na> \
                         c_dyn_ff i_leak_mean_na t_flip_est_ns \
                         t_flip_est_vdd_ns t_flip_quasistatic_ns]

    # ----------------------------------------------------------------------
    #  runs
    # ----------------------------------------------------------------------
    # Ratios 3.1 and below of case 4 never switch and print tp_ps = none,
    # which the driver does not read as a measure, so only the others are
    # expected.

    #   name  body  corner  expected measures
    variable runs [list \
        [list case1_dfd_long_eval             case1_dfd_long_eval.spice          tt_025C_1v80 \
             [list hold_pct_mn$mn <plan|nor>_mn${mn}_<tp_ps|x_2ns_pct|x_1us_pct|x_10us_pct|x_1ms_pct> \
                  <plan|nor>_mn${mn}_<foot_2ns_mv|foot_1us_mv|foot_10us_mv|foot_1ms_mv> \
                  <plan|nor>_mn${mn}_<kg_1ms_mv|dyn_2ns_mv|dyn_1ms_mv>]] \
        [list case3_dfd_prehigh               case3_dfd_prehigh.spice            ss_100C_1v60 \
             [list <one|all>_m5_<0p42|0p84|1p26>_<x_prehigh_pct|dyn_mv|foot_mv|kg_mv|vpwr_ua|leak_prehigh_nw>]] \
        [list case4_ccd_mirror                case4_ccd_mirror.spice             tt_025C_1v80 \
             [list sa_dc_mv inv_trip_mv keeper_ua \
                  ratio${ratio}_<m2_ua|mirror_margin|mirror_margin_gate_at_trip|x_max_mv|dyn_40ns_mv> \
                  ratio<4p0|3p5|3p2|3p15>_tp_ps]] \
        [list case5_fd_hold_tt_025C_1v80      case5_fd_hold.spice                tt_025C_1v80 $hold] \
        [list case5_fd_hold_ff_n40C_1v95      case5_fd_hold.spice                ff_n40C_1v95 $hold] \
        [list case5_fd_hold_ff_100C_1v95      case5_fd_hold.spice                ff_100C_1v95 $hold] \
        [list case5_fd_hold_tt_110C_1v80      case5_fd_hold.spice                tt_110C_1v80 $hold] \
        [list xcheck_case1_x_long_step        xcheck_case1_x_long_step.spice     tt_025C_1v80 \
             [list step_<1u|100n|20n>_plan_mn2p00_<x_2ns_pct|x_1us_pct|x_10us_pct|x_1ms_pct> \
                  step_<1u|100n|20n>_plan_mn2p00_<foot_1ms_mv|dyn_1ms_mv> step_<1u|100n|20n>_points]] \
        [list xcheck_tp_fine_step             xcheck_tp_fine_step.spice          tt_025C_1v80 \
             {plan_mn0p42_tp_ps plan_mn0p42_tp_read_ps points}] \
        [list xcheck_case3_prehigh_tran       xcheck_case3_prehigh_tran.spice    ss_100C_1v60 \
             {start_x_pct start_vpwr_ua all_m5_0p84_<x_prehigh_pct|vpwr_ua|leak_prehigh_nw|dyn_mv>
              vpwr_ring_span_ua all_m5_0p84_x_prehigh_pct_at_1us all_m5_0p84_vpwr_ua_at_1us}] \
        [list xcheck_case4_mirror_dcsweep     xcheck_case4_mirror_dcsweep.spice  tt_025C_1v80 \
             {inv_trip_mv sa_in_cell_mv ratio4p0_m2_ua keeper_ua ratio4p0_mirror_margin
              tran_<m2_ua|keeper_ua|x_mv|sa_mv|current_ratio>}] \
        [list xcheck_case5_leak_tt_025C_1v80  xcheck_case5_leak.spice            tt_025C_1v80 $leak] \
        [list xcheck_case5_leak_ff_100C_1v95  xcheck_case5_leak.spice            ff_100C_1v95 $leak] \
    ]
}

# ==========================================================================
#  helpers
# ==========================================================================

# text of a file
proc ivdo::review::slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# file of a text
proc ivdo::review::spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# names with <a|b> alternatives written out
proc ivdo::review::expand {patterns} {
    set names {}
    foreach pattern $patterns {
        if {[regexp {^([^<]*)<([^>]*)>(.*)$} $pattern - head choices tail]} {
            foreach choice [split $choices |] {
                lappend names {*}[expand [list $head$choice$tail]]
            }
        } else {
            lappend names $pattern
        }
    }
    return $names
}

# ==========================================================================
#  decks
# ==========================================================================

# deck text of one run: corner, then the body
proc ivdo::review::deck {name body corner} {
    variable here
    set path [file join $here $body]
    if {![file isfile $path] || ![file readable $path]} {
        error "review: run $name: body $path not found"
    }
    set lines [concat [list "ivdo review $name at $corner"] \
        [ivdo::corners::deck_lines $corner] \
        [list ".include $path" ".end"]]
    return "[join $lines \n]\n"
}

# ==========================================================================
#  keeper-off netlist
# ==========================================================================

# committed netlist text with the keeper's gate on VPWR, renamed
proc ivdo::review::keeper_off {text} {
    variable cell
    variable unkept
    set lines [split $text \n]

    set keepers [lsearch -all -regexp -nocase $lines {^\s*XMKEEP\s}]
    if {[llength $keepers] != 1} {
        error "review: [llength $keepers] XMKEEP lines in the $cell netlist, not one"
    }
    set headers [lsearch -all -regexp -nocase $lines "^\\s*\\.subckt\\s+$cell\\s"]
    if {[llength $headers] != 1} {
        error "review: [llength $headers] .subckt $cell lines in the netlist, not one"
    }

    # drain, gate, source, bulk: the gate is the third field, and the
    # columns after it keep their place
    set index [lindex $keepers 0]
    set line  [lindex $lines $index]
    if {![regexp {^(\s*\S+\s+\S+\s+)(\S+)(\s+)(\S.*)$} $line - head gate gap tail]} {
        error "review: XMKEEP line of the $cell netlist has no gate: $line"
    }
    set width [expr {max(1, [string length $gate$gap] - [string length VPWR])}]
    lset lines $index "${head}VPWR[string repeat { } $width]$tail"
    return [regsub -all "\\m$cell\\M" [join $lines \n] $unkept]
}

# One file in the run root for both case 5 bodies. It includes the
# committed cell by absolute path: from a run folder, ngspice would find
# ../../cells as build/cells, the rebuilt netlist, before the committed one.
proc ivdo::review::shared {root} {
    variable top
    variable cell
    variable unkept
    set committed [file join $top cells $cell.spice]
    if {![file readable $committed]} {
        error "review: committed netlist $committed not found"
    }
    set derived [keeper_off [slurp $committed]]

    file mkdir $root
    set path [file join $root $unkept.spice]
    spill $path "* $unkept.spice, written by bench/review/run.tcl\n.include $committed\n\n$derived"
    return $path
}

# ==========================================================================
#  runs and figures
# ==========================================================================

# echoed figures of a log; .meas lines are padded and do not match
proc ivdo::review::figures {log} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp {^([A-Za-z_]\w*) = (\S+)$} $line - name value]} {
            lappend found $name $value
        }
    }
    return $found
}

# Run the named runs, or all, in root. Writes root/figures.txt and returns
# the number of failed runs.
proc ivdo::review::run {root {names {}} {jobs 3}} {
    variable runs

    # chosen runs
    set known {}
    foreach entry $runs {
        lappend known [lindex $entry 0]
    }
    if {[llength $names] == 0} {
        set names $known
    }
    foreach name $names {
        if {$name ni $known} {
            error "review: unknown run '$name' (known: $known)"
        }
    }

    # decks
    shared $root
    set list {}
    foreach entry $runs {
        lassign $entry name body corner expected
        if {$name ni $names} continue
        lappend list [list $name [deck $name $body $corner] [expand $expected]]
    }

    set outcomes [ivdo::ngspice::parallel $root $list $jobs]

    # figures of the runs that passed
    set lines  {}
    set failed 0
    dict for {name outcome} $outcomes {
        set seconds [dict get $outcome seconds]
        if {![dict get $outcome ok]} {
            puts stderr "review: [dict get $outcome error] after $seconds s"
            incr failed
            continue
        }
        set log [slurp [file join [dict get $outcome folder] ngspice.log]]
        foreach {figure value} [figures $log] {
            lappend lines "$name: $figure = $value"
        }
        lappend lines "$name: wall_s = $seconds"
    }
    spill [file join $root figures.txt] [join [concat $lines {{}}] \n]
    return $failed
}

# ==========================================================================
#  command line
# ==========================================================================

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set root [file join $ivdo::review::top build review]
    if {[catch {ivdo::review::run $root $::argv} failed]} {
        puts stderr $failed
        exit 1
    }
    puts -nonewline [ivdo::review::slurp [file join $root figures.txt]]
    if {$failed > 0} {
        puts stderr "review: $failed runs failed"
        exit 1
    }
    exit 0
}
