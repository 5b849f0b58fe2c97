# ==========================================================================
#  fd_or.tcl -- footed domino OR with PMOS keeper
# ==========================================================================
# Left to right: output inverter, keeper, precharge over footer, then the
# input legs as one n strip with shared FOOT and DYN columns. FOOT and DYN
# run on met1 buses over the n strip. The keeper's gate reaches X on li1.

namespace eval ivdo::fd {}

proc ivdo::fd::fd_or {cell fanin} {
    foreach device {MPRE MKEEP MLEG MFOOT MINVN MINVP} {
        set size [ivdo::sizes::get $cell $device]
        if {[dict get $size nf] != 1} {
            error "fd_or: $device has [dict get $size nf] fingers; the generator draws one finger a device"
        }
        set w($device) [dict get $size w]
        set l($device) [dict get $size l]
    }
    foreach name {
        licon mcon diff_enclose gate_to_contact pc_poly_side pc_poly_end pc_to_pdiff
        diff_spacing poly_spacing diff_past_gate li_width li_spacing li_end
        m1_spacing m1_side m1_end site_width row_height rail_m1_half
        ndiff_bottom pdiff_top gate_pitch
    } {
        set $name [ivdo::rules::get $name]
    }

    # derived sizes
    set cut_half  [expr {$licon / 2.0}]
    set li_pitch  [expr {$li_width + $li_spacing}]
    set pad_li    [expr {$cut_half + $li_end}]
    set pad_poly  [expr {$cut_half + $pc_poly_end}]
    set pad_side  [expr {$cut_half + $pc_poly_side}]
    set landing   [expr {$mcon / 2.0 + $m1_end}]
    set track     [expr {$mcon + 2 * $m1_side}]

    # gate pitch against licon.11 and, for the legs, the neighbour's pad
    foreach device {MLEG MINVN MINVP} {
        set need [expr {$l($device) / 2.0 + $gate_to_contact + $cut_half}]
        if {$gate_pitch < $need - 1e-9} {
            error "fd_or: gate_pitch $gate_pitch is under the [format %g $need] that $device needs ([ivdo::rules::origin gate_to_contact])"
        }
    }
    set need [expr {($pad_side + $poly_spacing + $l(MLEG) / 2.0) / 2.0}]
    if {$gate_pitch < $need - 1e-9} {
        error "fd_or: gate_pitch $gate_pitch is under the [format %g $need] that the leg pads need ([ivdo::rules::origin poly_spacing])"
    }
    if {$w(MKEEP) >= $w(MINVP)} {
        error "fd_or: the keeper pad needs MKEEP narrower than MINVP"
    }

    # vertical plan, from the diffusion edges up
    set n_edge   $ndiff_bottom
    set p_edge   $pdiff_top
    set foot_low [expr {$rail_m1_half + $m1_spacing}]
    set foot_y   [expr {$foot_low + $track / 2.0}]

    # the DYN bus's li1 pads clear the VGND straps over the lowest contact row
    set vgnd_top [expr {$n_edge + $diff_enclose + $licon + $li_end}]
    set dyn_low  [expr {max($foot_low + $track + $m1_spacing, $vgnd_top + $li_spacing - $m1_side)}]
    set dyn_y    [expr {$dyn_low + $track / 2.0}]
    set rail_top [expr {$dyn_y - $mcon / 2.0 - $li_spacing - $li_end}]

    # input and CLK pads above the DYN straps, two rows a poly space apart
    set pad_low  [expr {$dyn_y + $mcon / 2.0 + $li_spacing + $pad_li}]
    set pad_high [expr {$pad_low + 2 * $pad_poly + $poly_spacing}]
    set pad_clk  $pad_low

    # inverter and keeper pads as high as the p diffusion above allows
    set pad_inv    [expr {$p_edge - $w(MINVP) - $pc_to_pdiff - $cut_half}]
    set pad_keeper [expr {$p_edge - $w(MKEEP) - $pc_to_pdiff - $cut_half}]
    set bridge_low [expr {$pad_inv + $pad_li + $li_spacing}]
    set bridge_high [expr {$bridge_low + $li_width}]
    if {$bridge_low < $pad_keeper - $pad_li - 1e-9 || $bridge_high > $pad_keeper + $pad_li + 1e-9} {
        error [format "fd_or: the X bridge at %g to %g misses the keeper pad at %g" \
            $bridge_low $bridge_high $pad_keeper]
    }

    # columns; the keeper's pad keeps licon.9 from the inverter's p diffusion
    set keeper_side [expr {max($li_pitch, $l(MKEEP) / 2.0 + $gate_to_contact + $cut_half)}]
    set x(out)  [ivdo::rules::snap_up [expr {$diff_spacing / 2.0 + $diff_enclose + $cut_half}]]
    set x(inv)  [expr {$x(out)  + $li_pitch}]
    set x(rail) [expr {$x(inv)  + $gate_pitch}]
    set x(keep) [expr {max($x(rail) + $keeper_side,
        $x(inv) + $l(MINVP) / 2.0 + $diff_past_gate + $pc_to_pdiff + $cut_half)}]
    set x(dyn)  [expr {$x(keep) + $keeper_side}]
    set x(clk)  [expr {$x(dyn)  + $li_pitch}]
    set x(foot) [expr {$x(clk)  + $li_pitch}]

    # legs: FOOT, A0, DYN, A1, FOOT ... ending on FOOT
    if {$fanin % 2} {
        error "fd_or: fan-in $fanin must be even so that the strip ends on FOOT"
    }
    set legs [list [list contact $x(foot) FOOT]]
    set column $x(foot)
    for {set i 0} {$i < $fanin} {incr i} {
        set column [expr {$column + $gate_pitch}]
        lappend legs [list gate $column MLEG$i $w(MLEG) $l(MLEG)]
        set gate_x($i) $column
        set column [expr {$column + $gate_pitch}]
        lappend legs [list contact $column [expr {$i % 2 ? "FOOT" : "DYN"}]]
    }
    set last $column

    # width to the site, diffusion at half of difftap.3 from the edge
    set diff_end [expr {$last + $cut_half + $diff_enclose + $diff_spacing / 2.0}]
    set width [expr {ceil($diff_end / $site_width - 1e-6) * $site_width}]

    ivdo::row::boundary $width
    ivdo::row::wells $width
    ivdo::row::rails $width

    # n strips: inverter, then footer and legs
    set invn [ivdo::draw::strip n $n_edge [list \
        [list contact $x(out) X] \
        [list gate $x(inv) MINVN $w(MINVN) $l(MINVN)] \
        [list contact $x(rail) VGND $n_edge $rail_top]]]
    set foot [ivdo::draw::strip n $n_edge [concat [list \
        [list contact $x(dyn) VGND $n_edge $rail_top] \
        [list gate $x(clk) MFOOT $w(MFOOT) $l(MFOOT)]] \
        $legs]]

    # p strip: inverter, keeper, precharge
    set pstrip [ivdo::draw::strip p $p_edge [list \
        [list contact $x(out) X] \
        [list gate $x(inv) MINVP $w(MINVP) $l(MINVP)] \
        [list contact $x(rail) VPWR] \
        [list gate $x(keep) MKEEP $w(MKEEP) $l(MKEEP)] \
        [list contact $x(dyn) DYN] \
        [list gate $x(clk) MPRE $w(MPRE) $l(MPRE)] \
        [list contact $x(foot) VPWR]]]

    # shared gate columns of the inverter and clock
    ivdo::draw::gate_column [dict get $invn gate MINVN] [dict get $pstrip gate MINVP]
    ivdo::draw::gate_column [dict get $foot gate MFOOT] [dict get $pstrip gate MPRE]

    # contact columns to rails, buses and X
    foreach result [list $invn $foot $pstrip] {
        dict for {cx entry} [dict get $result contact] {
            lassign $entry net centres
            set low  [expr {[tcl::mathfunc::min {*}$centres] - $pad_li}]
            set high [expr {[tcl::mathfunc::max {*}$centres] + $pad_li}]
            switch -- $net {
                VGND { ivdo::draw::li_strap $cx 0 $high }
                VPWR { ivdo::draw::li_strap $cx $low $row_height }
                FOOT {
                    ivdo::draw::li_strap $cx $low $high
                    ivdo::draw::mcon $cx $foot_y h
                }
                DYN {
                    ivdo::draw::li_strap $cx [expr {min($low, $dyn_y - $mcon / 2.0)}] \
                        [expr {max($high, $dyn_y + $mcon / 2.0)}]
                    ivdo::draw::mcon $cx $dyn_y h
                }
                X {}
                default { error "fd_or: contact on unknown net $net" }
            }
        }
    }

    # buses
    set bus_left [expr {$x(inv) - $landing}]
    set foot_left [expr {$x(foot) - $landing}]
    ivdo::draw::rect metal1 $foot_left $foot_low [expr {$last + $landing}] [expr {$foot_low + $track}]
    ivdo::draw::rect metal1 $bus_left $dyn_low [expr {$last - 2 * $gate_pitch + $landing}] [expr {$dyn_low + $track}]
    ivdo::row::net_label FOOT metal1 $foot_left $foot_low [expr {$foot_left + 2 * $landing}] [expr {$foot_low + $track}]
    ivdo::row::net_label DYN metal1 $bus_left $dyn_low [expr {$bus_left + 2 * $landing}] [expr {$dyn_low + $track}]

    # inverter gate pad on DYN
    set pad [ivdo::draw::poly_pad $x(inv) $pad_inv]
    ivdo::draw::li_strap $x(inv) [expr {$dyn_y - $mcon / 2.0}] [lindex $pad 3]
    ivdo::draw::mcon $x(inv) $dyn_y h

    # keeper gate pad and its li1 bridge to the X column
    set keeper [dict get $pstrip gate MKEEP]
    ivdo::draw::poly_pad $x(keep) $pad_keeper
    ivdo::draw::rect polysilicon [lindex $keeper 0] $pad_keeper [lindex $keeper 2] [lindex $keeper 1]
    ivdo::draw::rect locali [expr {$x(out) - $li_width / 2.0}] $bridge_low $x(keep) $bridge_high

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
    set low  [expr {$n_edge + $diff_enclose - $li_end}]
    set high [expr {$p_edge - $diff_enclose + $li_end}]
    ivdo::row::pin X [incr index] locali [expr {$x(out) - $li_width / 2.0}] $low \
        [expr {$x(out) + $li_width / 2.0}] $high output signal
    return $width
}
