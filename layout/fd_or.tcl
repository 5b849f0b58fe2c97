# ==========================================================================
#  fd_or.tcl -- footed domino OR with PMOS keeper
# ==========================================================================
# Left to right: output inverter, keeper, precharge over footer, then the
# input legs as one n strip with shared FOOT and DYN columns. FOOT and DYN
# run on met1 buses over the n strip; the keeper gate reaches X on met1.

namespace eval ivdo::fd {}

proc ivdo::fd::fd_or {cell fanin} {
    set size {{device} {
        upvar 1 cell cell
        return [ivdo::sizes::get $cell $device]
    }}
    foreach device {MPRE MKEEP MLEG MFOOT MINVN MINVP} {
        set $device [apply $size $device]
        if {[dict get [set $device] nf] != 1} {
            error "fd_or: $device has [dict get [set $device] nf] fingers; the generator draws one finger a device"
        }
    }
    set pitch_leg  0.23
    set pitch_wide 0.34

    # vertical plan
    set n_edge      0.30
    set p_edge      2.43
    set foot_bus    {0.38 0.61}
    set dyn_bus     {0.82 1.05}
    set x_jumper    {1.45 1.68}
    set pad_low     1.355
    set pad_high    1.895
    set pad_clk     1.385
    set pad_inv     1.265
    set pad_keeper  1.635

    # columns of the inverter, keeper and clocked devices; the keeper's
    # extra 0.075 keeps its pad 0.235 from the inverter's p diffusion
    set keeper_side [expr {max($pitch_wide, [dict get $MKEEP l] / 2.0 \
        + [ivdo::rules::get gate_to_contact] + [ivdo::rules::get contact] / 2.0)}]
    set x(out)    0.29
    set x(inv)    [expr {$x(out)  + $pitch_wide}]
    set x(rail)   [expr {$x(inv)  + $pitch_leg}]
    set x(keep)   [expr {$x(rail) + $keeper_side + 0.075}]
    set x(dyn)    [expr {$x(keep) + $keeper_side}]
    set x(clk)    [expr {$x(dyn)  + $pitch_wide}]
    set x(foot)   [expr {$x(clk)  + $pitch_wide}]

    # legs: FOOT, A0, DYN, A1, FOOT ... ending on FOOT
    if {$fanin % 2} {
        error "fd_or: fan-in $fanin must be even so that the strip ends on FOOT"
    }
    set legs [list [list contact $x(foot) FOOT]]
    set column $x(foot)
    for {set i 0} {$i < $fanin} {incr i} {
        set column [expr {$column + $pitch_leg}]
        lappend legs [list gate $column MLEG$i [dict get $MLEG w] [dict get $MLEG l]]
        set gate_x($i) $column
        set column [expr {$column + $pitch_leg}]
        lappend legs [list contact $column [expr {$i % 2 ? "FOOT" : "DYN"}]]
    }
    set last $column

    set diff_end [expr {$last + 0.145 + [ivdo::rules::get diff_spacing] / 2.0}]
    set site [ivdo::rules::get site_width]
    set width [expr {ceil($diff_end / $site - 1e-6) * $site}]

    ivdo::row::boundary $width
    ivdo::row::wells $width
    ivdo::row::rails $width

    # n strips: inverter, then footer and legs
    set rail_top 0.595
    set invn [ivdo::draw::strip n $n_edge [list \
        [list contact $x(out) X] \
        [list gate $x(inv) MINVN [dict get $MINVN w] [dict get $MINVN l]] \
        [list contact $x(rail) VGND $n_edge $rail_top]]]
    set foot [ivdo::draw::strip n $n_edge [concat [list \
        [list contact $x(dyn) VGND $n_edge $rail_top] \
        [list gate $x(clk) MFOOT [dict get $MFOOT w] [dict get $MFOOT l]]] \
        [lreplace $legs 0 0 [list contact $x(foot) FOOT $n_edge $rail_top]]]]

    # p strip: inverter, keeper, precharge
    set pstrip [ivdo::draw::strip p $p_edge [list \
        [list contact $x(out) X] \
        [list gate $x(inv) MINVP [dict get $MINVP w] [dict get $MINVP l]] \
        [list contact $x(rail) VPWR] \
        [list gate $x(keep) MKEEP [dict get $MKEEP w] [dict get $MKEEP l]] \
        [list contact $x(dyn) DYN] \
        [list gate $x(clk) MPRE [dict get $MPRE w] [dict get $MPRE l]] \
        [list contact $x(foot) VPWR]]]

    # shared gate columns of the inverter and clock
    ivdo::draw::gate_column [dict get $invn gate MINVN] [dict get $pstrip gate MINVP]
    ivdo::draw::gate_column [dict get $foot gate MFOOT] [dict get $pstrip gate MPRE]

    # contact columns to rails, buses and X
    set li_end [ivdo::rules::get li_end]
    set height [ivdo::rules::get row_height]
    foreach result [list $invn $foot $pstrip] {
        dict for {cx entry} [dict get $result contact] {
            lassign $entry net centres
            set low  [expr {[tcl::mathfunc::min {*}$centres] - 0.085 - $li_end}]
            set high [expr {[tcl::mathfunc::max {*}$centres] + 0.085 + $li_end}]
            switch -- $net {
                VGND { ivdo::draw::li_strap $cx 0 $high }
                VPWR { ivdo::draw::li_strap $cx $low $height }
                FOOT {
                    ivdo::draw::li_strap $cx $low $high
                    ivdo::draw::mcon $cx [expr {([lindex $foot_bus 0] + [lindex $foot_bus 1]) / 2.0}] h
                }
                DYN {
                    set bus_y [expr {([lindex $dyn_bus 0] + [lindex $dyn_bus 1]) / 2.0}]
                    ivdo::draw::li_strap $cx [expr {min($low, $bus_y - 0.085)}] [expr {max($high, $bus_y + 0.085)}]
                    ivdo::draw::mcon $cx $bus_y h
                }
                X {}
                default { error "fd_or: contact on unknown net $net" }
            }
        }
    }

    # buses
    set bus_left  [expr {$x(inv) - 0.145}]
    ivdo::draw::rect metal1 [expr {$x(foot) - 0.145}] [lindex $foot_bus 0] [expr {$last + 0.145}] [lindex $foot_bus 1]
    ivdo::draw::rect metal1 $bus_left [lindex $dyn_bus 0] [expr {$last - 2 * $pitch_leg + 0.145}] [lindex $dyn_bus 1]
    ivdo::row::net_label FOOT metal1 [expr {$x(foot) - 0.145}] [lindex $foot_bus 0] [expr {$x(foot) + 0.145}] [lindex $foot_bus 1]
    ivdo::row::net_label DYN metal1 $bus_left [lindex $dyn_bus 0] [expr {$bus_left + 0.29}] [lindex $dyn_bus 1]

    # inverter gate pad on DYN
    set bus_y [expr {([lindex $dyn_bus 0] + [lindex $dyn_bus 1]) / 2.0}]
    set pad [ivdo::draw::poly_pad $x(inv) $pad_inv]
    ivdo::draw::li_strap $x(inv) [expr {$bus_y - 0.085}] [lindex $pad 3]
    ivdo::draw::mcon $x(inv) $bus_y h

    # keeper gate pad and its met1 jumper to X
    set keeper [dict get $pstrip gate MKEEP]
    set pad [ivdo::draw::poly_pad $x(keep) $pad_keeper]
    ivdo::draw::rect polysilicon [lindex $keeper 0] [expr {$pad_keeper}] [lindex $keeper 2] [lindex $keeper 1]
    set jumper_y [expr {([lindex $x_jumper 0] + [lindex $x_jumper 1]) / 2.0}]
    ivdo::draw::mcon $x(out) $jumper_y h
    ivdo::draw::mcon $x(keep) $jumper_y h
    ivdo::draw::rect metal1 [expr {$x(out) - 0.145}] [lindex $x_jumper 0] [expr {$x(keep) + 0.145}] [lindex $x_jumper 1]

    # pins in the schematic's order: inputs, CLK, supplies, X
    for {set i 0} {$i < $fanin} {incr i} {
        set y [expr {$i % 2 ? $pad_high : $pad_low}]
        set gate [dict get $foot gate MLEG$i]
        ivdo::draw::rect polysilicon [lindex $gate 0] [lindex $gate 3] [lindex $gate 2] $y
        ivdo::row::pin A$i [expr {$i + 1}] locali {*}[ivdo::draw::poly_pad $gate_x($i) $y] input signal
    }
    ivdo::row::pin CLK [expr {$fanin + 1}] locali {*}[ivdo::draw::poly_pad $x(clk) $pad_clk] input signal
    set index [ivdo::row::supply_pins $width [expr {$fanin + 2}]]

    # output column joins the n and p drains
    set low  [expr {$n_edge + 0.06 - $li_end}]
    set high [expr {$p_edge - 0.06 + $li_end}]
    ivdo::row::pin X [incr index] locali [expr {$x(out) - 0.085}] $low [expr {$x(out) + 0.085}] $high output signal
    return $width
}
