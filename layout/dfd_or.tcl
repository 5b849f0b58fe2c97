# ==========================================================================
#  dfd_or.tcl -- diode-footed domino OR with NMOS keeper
# ==========================================================================

namespace eval ivdo::dfd {}

# fingers of a device no wider than the tallest n or p band allows
proc ivdo::dfd::fingers {w widest} {
    set grid [ivdo::rules::get grid]
    for {set n 1} {$n <= 16} {incr n} {
        set each [expr {$w / $n}]
        if {$each <= $widest + 1e-9 && abs($each / $grid - round($each / $grid)) < 1e-6} {
            return [list $n [expr {round($each / $grid) * $grid}]]
        }
    }
    error "dfd_or: no finger count splits $w um into fingers of at most $widest um on the grid"
}

# x of each item in a chain of {contact NET} and {gate NAME W L VT}
# items, from the first contact at x0; step lists the least gate to
# contact distance, and extra a dict of added space before an item
proc ivdo::dfd::chain {x0 items {pitch 0.23} {extra {}}} {
    set placed {}
    set x $x0
    set previous ""
    set last_gate ""
    set index 0
    foreach item $items {
        if {$previous ne ""} {
            set gap $pitch
            foreach side [list $previous $item] {
                if {[lindex $side 0] eq "gate"} {
                    set gap [expr {max($gap, [lindex $side 3] / 2.0 + 0.055 + 0.085)}]
                }
            }
            if {[lindex $previous 0] eq "gate" && [lindex $item 0] eq "gate"} {
                set gap [expr {([lindex $previous 3] + [lindex $item 3]) / 2.0 + 0.21}]
            }
            set x [expr {$x + $gap}]
        }

        # a width step needs poly.7 on the wide side and poly.4 on the narrow
        if {[lindex $item 0] eq "gate" && $last_gate ne ""} {
            lassign $last_gate gx - gw gl
            lassign $item - - iw il
            if {abs($gw - $iw) > 1e-9} {
                set x [expr {max($x, $gx + ($gl + $il) / 2.0 + 0.25 + 0.075)}]
            }
        }
        if {[dict exists $extra $index]} {
            set x [expr {max($x, [dict get $extra $index])}]
        }
        set x [ivdo::rules::snap_up $x]
        if {[lindex $item 0] eq "contact"} {
            lappend placed [list contact $x [lindex $item 1]]
        } else {
            lappend placed [linsert $item 1 $x]
            set last_gate [list $x {*}[lrange $item 1 end]]
        }
        set previous $item
        incr index
    }
    return $placed
}

# x of the named items of placed chains
proc ivdo::dfd::columns {args} {
    set found [dict create]
    foreach strip $args {
        foreach item $strip {
            lassign $item type x name
            set key [expr {$type eq "gate" ? $name : "$name@[format %.3f $x]"}]
            dict set found $key $x
        }
    }
    return $found
}

# ==========================================================================
#  routing helpers, um
# ==========================================================================

namespace eval ivdo::dfd {
    # li1 rows of the channel between the n and p strips, bottom and top
    variable rows {R1 {0.90 1.07} R2 {1.25 1.42} R3 {1.66 1.83} R4 {2.00 2.17}}
}

proc ivdo::dfd::row {name} {
    variable rows
    return [dict get $rows $name]
}

proc ivdo::dfd::mid {name} {
    lassign [row $name] low high
    return [expr {($low + $high) / 2.0}]
}

# horizontal li1 on a row
proc ivdo::dfd::run {name x1 x2} {
    lassign [row $name] low high
    set half [expr {[ivdo::rules::get li_width] / 2.0}]
    ivdo::draw::rect locali [expr {min($x1, $x2) - $half}] $low [expr {max($x1, $x2) + $half}] $high
}

# Poly contact on a gate's poly at x, centred on y, with its riser from
# the gate's end. The shape names the li1 and poly pads: side (both wide),
# end (both tall), narrow (tall li1, wide poly) or flat (wide li1, tall poly).
proc ivdo::dfd::pad {gate x y {shape side}} {
    lassign $gate gx1 gy1 gx2 gy2
    switch -- $shape {
        side   { set li {0.165 0.085}; set pl {0.165 0.135} }
        end    { set li {0.085 0.165}; set pl {0.135 0.165} }
        narrow { set li {0.085 0.165}; set pl {0.165 0.135} }
        flat   { set li {0.165 0.085}; set pl {0.135 0.165} }
        default { error "dfd_or: no pad shape $shape" }
    }
    lassign $pl px py
    lassign $li lx ly
    ivdo::draw::rect polysilicon [expr {$x - $px}] [expr {$y - $py}] [expr {$x + $px}] [expr {$y + $py}]
    ivdo::draw::rect locali [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    ivdo::draw::cut polycont $x $y
    if {$y > $gy2} {
        ivdo::draw::rect polysilicon $gx1 $gy1 $gx2 $y
    } elseif {$y < $gy1} {
        ivdo::draw::rect polysilicon $gx1 $y $gx2 $gy2
    }
    # a pad off its gate's column joins it on a level strip
    if {$x - $px > $gx2 || $x + $px < $gx1} {
        ivdo::draw::rect polysilicon [expr {min($gx1, $x)}] [expr {$y - 0.075}] [expr {max($gx2, $x)}] [expr {$y + 0.075}]
    }
}

# met1 box
proc ivdo::dfd::metal {x1 y1 x2 y2} {
    ivdo::draw::rect metal1 [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# vertical met1 stub between two li1 points on one x, cut at each end
proc ivdo::dfd::stub {x y1 y2} {
    ivdo::draw::mcon $x $y1 h
    ivdo::draw::mcon $x $y2 h
    set half 0.115
    metal [expr {$x - $half}] [expr {min($y1, $y2) - 0.115}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.115}]
}

# met1 to met2 via centred on x y, Magic's via1 area with its landings
proc ivdo::dfd::via2 {x y} {
    set half 0.13
    ivdo::draw::rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    ivdo::draw::rect metal2 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
    ivdo::draw::rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# li1 strap over a contact's cuts, stretched to y1 and y2 where given
proc ivdo::dfd::strap {kind x {low ""} {high ""}} {
    variable cuts
    set key [format %.3f $x]
    if {![dict exists $cuts $kind $key]} {
        error "dfd_or: no $kind contact at $x"
    }
    lassign [dict get $cuts $kind $key] net centres
    set bottom [expr {[tcl::mathfunc::min {*}$centres] - 0.085}]
    set top    [expr {[tcl::mathfunc::max {*}$centres] + 0.085}]
    # li.5: the strap runs 0.08 past the outer cuts at both ends
    set y1 [expr {$bottom - 0.08}]
    set y2 [expr {$top + 0.08}]
    if {$low ne ""} {
        set y1 [expr {min($y1, $low)}]
    }
    if {$high ne ""} {
        set y2 [expr {max($y2, $high)}]
    }
    ivdo::draw::li_strap $x $y1 $y2
    return $centres
}

# the first vertical routing track of a layer at or east of x, from the
# kit's tracks of sky130_fd_sc_hd
proc ivdo::dfd::track {layer x} {
    set tracks {li1 {0.23 0.46} met1 {0.17 0.34} met2 {0.23 0.46}}
    if {![dict exists $tracks $layer]} {
        error "dfd_or: no track grid for $layer"
    }
    lassign [dict get $tracks $layer] offset pitch
    set n [expr {ceil(($x - $offset) / $pitch - 1e-6)}]
    return [expr {round(($offset + $n * $pitch) / 0.005) * 0.005}]
}

# the element of a list within a grid step of x, or empty
proc ivdo::dfd::near {values x} {
    foreach value $values {
        if {abs($value - $x) < 1e-4} {
            return $value
        }
    }
    return ""
}

# the lowest cut centre of a contact
proc ivdo::dfd::low_cut {kind x} {
    variable cuts
    return [tcl::mathfunc::min {*}[lindex [dict get $cuts $kind [format %.3f $x]] 1]]
}

# ==========================================================================
#  the cell
# ==========================================================================
# n side, left to right: output pull-downs, MN and the clock inverter; the
# KG inverter's X input and VREF end; M3 and M2 fingers under one footer
# comb, M1 and the legs. p side: the clock inverter over its n half, the
# VREF pull-ups over M3's first finger, whose gate column is M4's,
# then precharge, DYN keeper and MP over M3. li1 rows of the channel: R1
# KG and FOOT, R2 X, R3 CLK and DYN. CLKB takes one met1 wire low over
# the n strips, from the output pull-downs to M1.

proc ivdo::dfd::dfd_or {cell fanin} {
    variable rows
    foreach device {MCKP MCKN MPRE MKEEP1 MKEEP2 MKEEP3 MLEG M2 M1 M4X M4 M3 M3X MKGR MP MN M5} {
        set size [ivdo::sizes::get $cell $device]
        if {[dict get $size nf] != 1} {
            error "dfd_or: $device has [dict get $size nf] fingers in the size file; the generator folds devices itself"
        }
        set w($device) [dict get $size w]
        set l($device) [dict get $size l]
        set vt($device) [dict get {nfet svt pfet hvt nfet_lvt lvt pfet_svt svt pfet_lvt lvt} [dict get $size kind]]
    }
    foreach name {row_height site_width ndiff_bottom diff_spacing} {
        set $name [ivdo::rules::get $name]
    }
    # NSDM band top less its enclosure of n diffusion: a finger that stays
    # under it leaves the band straight at the side edges
    set nsdm_reach [expr {[ivdo::rules::get nsdm_top] - 0.125}]
    set band 0.65
    lassign [fingers $w(M5) $band] n5 w5
    if {$n5 != 2} {
        error "dfd_or: M5 is drawn as two fingers, not $n5"
    }
    set s1_bottom [expr {min($ndiff_bottom, $nsdm_reach - $w5)}]
    if {$s1_bottom - 0.13 < 0.105} {
        error "dfd_or: M5 fingers of $w5 um leave no room for poly end caps"
    }
    # lvt strip: LVTN (0.18 over diffusion) half a spacing off the bottom
    # edge, so that any neighbour below stands a full spacing off
    set lvt_bottom [expr {0.38 / 2.0 + 0.18}]
    lassign [fingers $w(M3) [expr {$nsdm_reach - $lvt_bottom}]] n3 w3
    lassign [fingers $w(M2) [expr {$nsdm_reach - $lvt_bottom}]] n2 w2

    # n strip 1: output pull-downs, MN, clock inverter
    set s1 [chain 0.28 [list {contact X} [list gate M5_0 $w5 $l(M5)] {contact V} \
        [list gate M5_1 $w5 $l(M5)] {contact X} [list gate MN $w(MN) $l(MN)] {contact V} \
        [list gate MCKN $w(MCKN) $l(MCKN)] {contact CLKB}] 0.24 {5 1.66}]
    lset s1 2 [list contact [lindex $s1 2 1] V 0 0.74]
    # cuts of the lowered strip keep their li1 0.17 over the rail's
    foreach i {0 4 8} {
        lset s1 $i [list contact [lindex $s1 $i 1] [lindex $s1 $i 2] 0.335 9]
    }
    set xmckn [lindex $s1 7 1]

    # n strip 2: the KG inverter's X input and VREF end, clear of the CLK
    # pad; VREF's contacts, and its met2 pin over them, on a met2 track
    set x2 [expr {[lindex $s1 end 1] + 0.71}]
    set s2 [chain $x2 [list {contact V} \
        [list gate M3X $w(M3X) $l(M3X)] {contact KG} [list gate MKGR $w(MKGR) $l(MKGR)] \
        {contact VREF}] 0.24 [dict create 4 [track met2 [expr {$x2 + 3 * 0.24 + 0.30}]]]]
    set xvref [lindex $s2 end 1]
    set s2 [lmap item $s2 {expr {[lindex $item 0] eq "contact" && [lindex $item 2] eq "V" ?
        [list contact [lindex $item 1] V 0 0.66] : $item}}]

    # n strip 3: M3 and M2 fingers, M1, the input legs
    set items [list {contact V}]
    for {set i 0} {$i < $n3} {incr i} {
        lappend items [list gate M3_$i $w3 $l(M3) $vt(M3)] [list contact [expr {$i % 2 ? "V" : "KG"}]]
    }
    for {set i 0} {$i < $n2} {incr i} {
        lappend items [list gate M2_$i $w2 $l(M2) $vt(M2)] [list contact [expr {$i % 2 ? "V" : "F"}]]
    }
    set m1 [llength $items]
    lappend items [list gate M1 $w(M1) $l(M1)] {contact F}
    for {set i 0} {$i < $fanin} {incr i} {
        lappend items [list gate MLEG$i $w(MLEG) $l(MLEG)] [list contact [expr {$i % 2 ? "F" : "D"}]]
    }
    set x0 [expr {$xvref + 0.56}]
    set trial [chain $x0 $items]
    set m2_last [lindex $trial $m1-2 1]
    set trial [chain $x0 $items 0.23 [dict create $m1 [expr {$m2_last + 0.565}]]]
    set s3 [chain $x0 $items 0.23 [dict create $m1 [expr {$m2_last + 0.565}] \
        [expr {$m1 + 2}] [expr {[lindex $trial $m1 1] + 0.60}]]]
    # V and D contacts under R1 keep their cuts low
    set s3 [lmap item $s3 {expr {[lindex $item 0] eq "contact" && [lindex $item 2] in {V D} ?
        [list contact [lindex $item 1] [lindex $item 2] 0 0.66] : $item}}]
    set end [lindex $s3 end 1]
    set x [columns $s1 $s2 $s3]
    set xm3 [dict get $x M3_0]

    # p strips: clock inverter over MCKN; VREF pull-ups with M4 on M3_0's
    # column; precharge and DYN keeper; MP
    set pa [chain [expr {$xmckn - 0.24}] [list {contact CLKB} \
        [list gate MCKP $w(MCKP) $l(MCKP)] {contact VPWR}] 0.24]
    set p3 [list [list contact $xvref VREF] [list gate [expr {$xvref + 0.24}] M4X $w(M4X) $l(M4X)] \
        [list gate $xm3 M4 $w(M4) $l(M4)] [list contact [expr {$xm3 + 0.23}] KG]]
    set pk [chain [expr {$xm3 + 0.23 + 0.56}] [list {contact VPWR} \
        [list gate MPRE $w(MPRE) $l(MPRE)] {contact DYN} \
        [list gate MKEEP3 $w(MKEEP3) $l(MKEEP3)] [list gate MKEEP2 $w(MKEEP2) $l(MKEEP2)] \
        [list gate MKEEP1 $w(MKEEP1) $l(MKEEP1)] {contact VPWR}] 0.24 \
        [dict create 2 [expr {$xm3 + 0.23 + 0.56 + 0.24 + 0.34}]]]
    set pm [chain [expr {[lindex $pk end 1] + 0.56}] [list {contact X} \
        [list gate MP $w(MP) $l(MP) $vt(MP)] {contact VPWR}] 0.24]
    set xp [columns $pa $p3 $pk $pm]

    # p contacts keep their li1 0.17 off the rows under them and the rail
    # over them
    lset p3 0 [list contact [lindex $p3 0 1] VREF 2.01 2.38]
    lset p3 3 [list contact [lindex $p3 3 1] KG 2.01 2.38]
    lset pm 0 [list contact [lindex $pm 0 1] X 0 2.38]
    lset pm 2 [list contact [lindex $pm 2 1] VPWR 2.145 9]
    lset pk 2 [list contact [lindex $pk 2 1] DYN 0 2.38]

    set width [expr {ceil(($end + 0.085 + 0.06 + $diff_spacing / 2.0) / $site_width - 1e-6) * $site_width}]
    puts "dfd_or: width $width ([expr {round($width / $site_width)}] sites)"

    # HVTP: 0.38 off the comb strip's LVTN, and cut around MP
    set lvtn_low  [expr {$xm3 - $l(M3) / 2.0 - 0.18}]
    set lvtn_high [expr {[dict get $x M2_[expr {$n2 - 1}]] + $l(M2) / 2.0 + 0.18}]
    set lvt_low  [expr {$lvtn_low - 0.38}]
    set lvt_high [expr {$lvtn_high + 0.38}]
    set xmp [dict get $xp MP]
    set hole_low  [expr {$xmp - $l(MP) / 2.0 - 0.18}]
    set hole_high [expr {$xmp + $l(MP) / 2.0 + 0.18}]
    set lifted [expr {$lvt_bottom + max($w2, $w3) + 0.18 + 0.38}]
    ivdo::row::hint_rects HVTP [list \
        0 1.25 $lvt_low $row_height \
        $lvt_low $lifted $hole_low $row_height \
        $hole_high $lifted $lvt_high $row_height \
        $lvt_high 1.25 $width $row_height]

    ivdo::row::boundary $width
    ivdo::row::wells $width
    ivdo::row::rails $width
    variable gate
    variable cuts
    array unset gate
    set cuts [dict create]
    foreach {strip kind edge} [list $s1 n $s1_bottom $s2 n $ndiff_bottom $s3 n $lvt_bottom \
            $pa p 2.43 $p3 p 2.485 $pk p 2.485 $pm p 2.46] {
        set result [ivdo::draw::strip $kind $edge $strip]
        dict for {name extent} [dict get $result gate] {
            set gate($name) $extent
        }
        dict for {cx entry} [dict get $result contact] {
            dict set cuts $kind [format %.3f $cx] $entry
        }
    }

    route $fanin $x $xp $s1 $s2 $s3 $pa $p3 $pk $pm $width
    return $width
}

# ==========================================================================
#  routing
# ==========================================================================

proc ivdo::dfd::route {fanin x xp s1 s2 s3 pa p3 pk pm width} {
    variable gate
    variable cuts
    set height [ivdo::rules::get row_height]
    lassign [row R1] r1_low r1_high
    lassign [row R2] r2_low r2_high
    lassign [row R3] r3_low r3_high
    set r1 [mid R1]
    set r2 [mid R2]
    set r3 [mid R3]

    # rows over the M3 comb: pads on the comb stand 0.21 above its bar
    set bar_low  0.975
    set bar_high 1.125
    set pad_high_low [expr {$bar_high + 0.21 + 0.05}]
    set r2h [expr {$pad_high_low + 0.085}]
    set r3h_low [expr {$pad_high_low + 0.17 + 0.17}]
    set r3h_high [expr {$r3h_low + 0.17}]
    set r3h [expr {($r3h_low + $r3h_high) / 2.0}]
    set r4h_low [expr {$r3h_high + 0.17}]
    set r4h [expr {$r4h_low + 0.085}]

    # contact columns by net, from the strips
    foreach {name strip kind} [list s1 $s1 n s2 $s2 n s3 $s3 n pa $pa p p3 $p3 p pk $pk p pm $pm p] {
        foreach item $strip {
            if {[lindex $item 0] eq "contact"} {
                lappend col($kind,[lindex $item 2]) [lindex $item 1]
            }
        }
    }

    # rails
    foreach cx $col(n,V) {
        strap n $cx 0 ""
    }
    foreach cx $col(p,VPWR) {
        strap p $cx "" $height
    }

    # ---------------------------------------------------------------- X
    lassign [lmap item [lsearch -all -inline -index 2 $s1 X] {lindex $item 1}] x1 x2
    strap n $x1 "" $r1_high
    strap n $x2 "" $r2_high
    run R1 $x1 $x2
    set xdrop [lindex $col(p,X) 0]
    run R2 $x2 $xdrop
    strap p $xdrop $r2_low ""
    pad $gate(M3X) [dict get $x M3X] $r2 flat
    pad $gate(M4X) [dict get $xp M4X] [expr {$r2 - 0.01}] side
    # keeper gates on one bar under the p strip, one pad onto R2
    lassign $gate(MKEEP3) k_left k_low
    lassign $gate(MKEEP1) - - k_right
    set k_bar_high [expr {$k_low + 0.05}]
    ivdo::draw::rect polysilicon $k_left [expr {$k_bar_high - 0.15}] $k_right $k_bar_high
    set xk [dict get $xp MKEEP2]
    ivdo::draw::rect polysilicon [expr {$xk - 0.075}] [expr {$r2h + 0.135}] [expr {$xk + 0.075}] $k_bar_high
    pad [list [expr {$xk - 0.075}] [expr {$k_bar_high - 0.15}] [expr {$xk + 0.075}] $k_bar_high] $xk $r2h side
    ivdo::draw::li_strap $xk $r2_low [expr {$r2h + 0.085}]
    ivdo::row::net_label X locali [expr {$x1 - 0.085}] $r1_low [expr {$x1 + 0.085}] $r1_high

    # ---------------------------------------------------------------- KG
    set xmn [dict get $x MN]
    pad $gate(MN) $xmn [expr {$r1 + 0.01}] side
    set kg_last $xmn
    foreach cx $col(n,KG) {
        strap n $cx "" $r1_high
        set kg_last [expr {max($kg_last, $cx)}]
    }
    run R1 $xmn $kg_last
    set xkg [lindex $col(p,KG) 0]
    strap p $xkg
    stub $xkg $r1 [low_cut p $xkg]
    ivdo::row::net_label KG locali [expr {$xmn + 0.3}] $r1_low [expr {$xmn + 0.47}] $r1_high

    # ---------------------------------------------------------------- FOOT
    set f_first [lindex $col(n,F) 0]
    set f_last [lindex $col(n,F) end]
    foreach cx $col(n,F) {
        strap n $cx "" $r1_high
    }
    run R1 $f_first $f_last
    # footer comb over M3 and M2, tied to FOOT at the middle M2 contact
    lassign $gate(M3_0) c_left
    set n2 [llength [lsearch -all [array names gate] M2_*]]
    lassign $gate(M2_[expr {$n2 - 1}]) - - c_right
    ivdo::draw::rect polysilicon $c_left $bar_low $c_right $bar_high
    for {set i 0} {$i < $n2} {incr i} {
        lassign $gate(M2_$i) g1 - g2 g4
        ivdo::draw::rect polysilicon $g1 $g4 $g2 $bar_high
    }
    set xcomb [near $col(n,V) [expr {[dict get $x M2_1] + 0.23}]]
    if {$xcomb eq ""} {
        error "dfd_or: no V contact beside M2_1 for the comb tie"
    }
    set comb_y [expr {[lindex $gate(M2_1) 3] - 0.13 + 0.19 + 0.085}]
    ivdo::draw::rect polysilicon [expr {$xcomb - 0.165}] [expr {$comb_y - 0.135}] [expr {$xcomb + 0.165}] [expr {$comb_y + 0.135}]
    ivdo::draw::rect locali [expr {$xcomb - 0.165}] [expr {$comb_y - 0.085}] [expr {$xcomb + 0.165}] [expr {$comb_y + 0.085}]
    ivdo::draw::cut polycont $xcomb $comb_y
    # M4 takes FOOT from M3_0's column
    lassign $gate(M3_0) gx1 - gx2 gy2
    lassign $gate(M4) - my1
    ivdo::draw::rect polysilicon $gx1 $gy2 $gx2 $my1
    ivdo::row::net_label FOOT locali [expr {$f_first - 0.085}] $r1_low [expr {$f_first + 0.085}] $r1_high

    # ---------------------------------------------------------------- CLK
    set xck [dict get $x MCKN]
    lassign $gate(MCKN) cx1 - cx2 cy2
    lassign $gate(MCKP) - py1
    ivdo::draw::rect polysilicon $cx1 $cy2 $cx2 $py1
    set xclk [expr {[dict get $x MCKN] + 0.705}]
    set jog_high [expr {$py1 + 0.13 - 0.075}]
    ivdo::draw::rect polysilicon $cx1 [expr {$jog_high - 0.15}] [expr {$xclk + 0.075}] $jog_high
    pad [list [expr {$xclk - 0.075}] [expr {$jog_high - 0.15}] [expr {$xclk + 0.075}] $jog_high] $xclk $r3 flat
    ivdo::draw::rect polysilicon [expr {$xclk - 0.135}] [expr {$jog_high - 0.15}] [expr {$xclk + 0.135}] $r3
    set xpre [expr {[dict get $xp MPRE] - 0.08}]
    pad $gate(MPRE) $xpre $r3 flat
    run R3 $xclk $xpre
    set clk_pin [list [expr {$xclk - 0.165}] [expr {$r3 - 0.085}] [expr {$xclk + 0.165}] [expr {$r3 + 0.085}]]

    # ---------------------------------------------------------------- DYN
    set d_first [lindex $col(n,D) 0]
    set d_last [lindex $col(n,D) end]
    foreach cx $col(n,D) {
        strap n $cx
        stub $cx [low_cut n $cx] $r2
    }
    set xjog [near $col(n,F) [expr {[dict get $x M1] + 0.23}]]
    if {$xjog eq ""} {
        error "dfd_or: no F contact beside M1 for the DYN jog"
    }
    run R2 $xjog $d_last
    ivdo::draw::li_strap $xjog $r2_low $r3h_high
    ivdo::draw::rect locali [expr {$xjog - 0.085}] $r3h_low [expr {$xjog + 0.085}] $r3h_high
    # MP's gate pad east of its drain, DYN down onto it
    set xmp [dict get $xp MP]
    set xmpad [expr {$xdrop + 0.34}]
    lassign $gate(MP) mx1 my1 mx2
    ivdo::draw::rect polysilicon $mx1 [expr {$r2h - 0.085 - 0.05}] $mx2 $my1
    pad [list $mx1 [expr {$r2h - 0.135}] $mx2 $my1] $xmpad $r2h narrow
    ivdo::draw::li_strap $xmpad [expr {$r2h - 0.165}] $r3h_high
    ivdo::draw::rect locali [expr {$xmpad - 0.085}] $r3h_low $xjog $r3h_high
    # over MP's drain on met1, then on to the keeper's DYN contact
    set xdyn [lindex $col(p,DYN) 0]
    set west [expr {$xdrop - 0.34}]
    ivdo::draw::mcon $xmpad $r3h h
    ivdo::draw::mcon $west $r3h h
    metal [expr {$west - 0.145}] [expr {$r3h - 0.115}] [expr {$xmpad + 0.145}] [expr {$r3h + 0.115}]
    ivdo::draw::rect locali [expr {$xdyn - 0.085}] $r3h_low [expr {$west + 0.085}] $r3h_high
    strap p $xdyn $r3h_low ""
    ivdo::row::net_label DYN locali [expr {$xjog - 0.47}] $r3h_low [expr {$xjog - 0.3}] $r3h_high

    # ---------------------------------------------------------------- CLKB
    set spine_low 0.395
    set spine_high 0.625
    set xcn [lindex $col(n,CLKB) 0]
    set xcp [lindex $col(p,CLKB) 0]
    strap n $xcn
    ivdo::draw::mcon $xcn [expr {max([low_cut n $xcn], ($spine_low + $spine_high) / 2.0)}] h
    strap p $xcp
    set cp [low_cut p $xcp]
    ivdo::draw::mcon $xcp $cp h
    metal [expr {$xcp - 0.115}] $spine_low [expr {$xcp + 0.115}] [expr {$cp + 0.115}]
    # output pull-downs: both fingers on one bar, a pad on R2
    lassign $gate(M5_0) m5_left - - m5_top
    lassign $gate(M5_1) - - m5_right
    ivdo::draw::rect polysilicon $m5_left [expr {$m5_top - 0.055}] $m5_right [expr {$m5_top + 0.095}]
    set xm5 [dict get $x M5_0]
    pad $gate(M5_0) $xm5 $r2 side
    ivdo::draw::rect polysilicon [expr {$xm5 - 0.165}] [expr {$m5_top + 0.095}] [expr {$xm5 + 0.165}] [expr {$r2 - 0.135}]
    ivdo::draw::mcon $xm5 $r2 v
    metal [expr {$xm5 - 0.115}] $spine_low [expr {$xm5 + 0.115}] [expr {$r2 + 0.145}]
    # MKGR: pad on R4 west of the VREF pull-ups' strip
    set xkgr [dict get $x MKGR]
    set xkgr_pad [expr {$xkgr - 0.24}]
    set r4_low [expr {$r3_high + 0.17}]
    set r4 [expr {$r4_low + 0.085}]
    lassign $gate(MKGR) kx1 - kx2
    ivdo::draw::rect polysilicon $kx1 [lindex $gate(MKGR) 3] $kx2 [expr {$r4 + 0.135}]
    ivdo::draw::rect polysilicon [expr {$xkgr_pad - 0.165}] [expr {$r4 - 0.135}] $kx2 [expr {$r4 + 0.135}]
    ivdo::draw::rect locali [expr {$xkgr_pad - 0.165}] [expr {$r4 - 0.085}] [expr {$xkgr_pad + 0.165}] [expr {$r4 + 0.085}]
    ivdo::draw::cut polycont $xkgr_pad $r4
    ivdo::draw::mcon $xkgr_pad $r4 v
    metal [expr {$xkgr_pad - 0.115}] $spine_low [expr {$xkgr_pad + 0.115}] [expr {$r4 + 0.145}]
    # M1: pad above DYN's row
    set xm1 [dict get $x M1]
    pad $gate(M1) $xm1 $r4h side
    ivdo::draw::mcon $xm1 $r4h v
    metal [expr {$xm1 - 0.115}] $spine_low [expr {$xm1 + 0.115}] [expr {$r4h + 0.145}]
    # the wire: low over the n strips, lifted to R2's height around VREF's cut
    set xvref [lindex $col(n,VREF) 0]
    set lift_west [expr {$xkgr_pad}]
    set lift_east [expr {$xvref + 0.45}]
    metal [expr {$xm5 - 0.115}] $spine_low [expr {$lift_west + 0.115}] $spine_high
    metal [expr {$lift_west - 0.115}] [expr {$r2 - 0.115}] [expr {$lift_east + 0.115}] [expr {$r2 + 0.115}]
    metal [expr {$lift_east - 0.115}] $spine_low [expr {$lift_east + 0.115}] [expr {$r2 + 0.115}]
    metal [expr {$lift_east - 0.115}] $spine_low [expr {$xm1 + 0.115}] $spine_high
    ivdo::row::net_label CLKB metal1 [expr {$xcn - 0.1}] $spine_low [expr {$xcn + 0.1}] $spine_high

    # ---------------------------------------------------------------- VREF
    set xvp [lindex $col(p,VREF) 0]
    strap n $xvref
    strap p $xvp
    ivdo::draw::mcon $xvref [low_cut n $xvref] h
    set vp [low_cut p $xvp]
    ivdo::draw::mcon $xvp $vp h
    via2 $xvref [expr {[low_cut n $xvref] + 0.045}]
    via2 $xvp [expr {$vp - 0.215}]
    metal [expr {$xvp - 0.13}] [expr {$vp - 0.375}] [expr {$xvp + 0.13}] [expr {$vp + 0.115}]

    # ---------------------------------------------------------------- legs
    set pad_low  1.755
    set pad_high [expr {$pad_low + 0.54}]
    for {set i 0} {$i < $fanin} {incr i} {
        set xa [dict get $x MLEG$i]
        set y [expr {$i % 2 ? $pad_high : $pad_low}]
        pad $gate(MLEG$i) $xa $y end
        lappend leg_pins [list [expr {$xa - 0.085}] [expr {$y - 0.165}] [expr {$xa + 0.085}] [expr {$y + 0.165}]]
    }

    # ---------------------------------------------------------------- pins
    set index 0
    for {set i 0} {$i < $fanin} {incr i} {
        ivdo::row::pin A$i [incr index] locali {*}[lindex $leg_pins $i] input signal
    }
    ivdo::row::pin CLK [incr index] locali {*}$clk_pin input signal
    set index [ivdo::row::supply_pins $width [incr index]]
    set vlow [expr {[low_cut n $xvref] + 0.045 - 0.16}]
    ivdo::row::pin VREF [incr index] metal2 [expr {$xvp - 0.13}] $vlow [expr {$xvp + 0.13}] [expr {$vp - 0.215 + 0.16}] input signal
    ivdo::row::pin X [incr index] locali [expr {$x1 - 0.085}] $r1_low [expr {$x1 + 0.085}] $r1_high output signal
}
