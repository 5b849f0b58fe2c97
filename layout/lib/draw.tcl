# ==========================================================================
#  draw.tcl -- boxes, contacts, strips and pads in Magic
# ==========================================================================
# Coordinates in um; the generators run Magic with 'units microns'.

namespace eval ivdo::draw {}

# a layer of the loaded technology, or an error: Magic's own paint and label
# only print a warning for an unknown name
proc ivdo::draw::layer {name} {
    if {[tech layers $name] eq ""} {
        error "draw: technology [tech name] has no layer '$name'"
    }
    return $name
}

proc ivdo::draw::fmt {x} {
    return [format %.3f [ivdo::rules::snap $x]]
}

proc ivdo::draw::rect {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "draw: empty $layer box $x1 $y1 $x2 $y2"
    }
    layer $layer
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

# contact square centred on x y: mcon for viali, licon for the rest
proc ivdo::draw::cut {layer x y} {
    set half [expr {[ivdo::rules::get [expr {$layer eq "viali" ? "mcon" : "licon"}]] / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# li1 to met1 via with its met1 landing; the long side of the landing runs along dir
proc ivdo::draw::mcon {x y {dir h}} {
    set half [expr {[ivdo::rules::get mcon] / 2.0}]
    set end  [expr {$half + [ivdo::rules::get m1_end]}]
    set side [expr {$half + [ivdo::rules::get m1_side]}]
    if {$dir eq "h"} {
        rect metal1 [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
    } else {
        rect metal1 [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    }
    rect locali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    cut viali $x $y
}

# vertical li1 strap of standard width
proc ivdo::draw::li_strap {x y1 y2} {
    set half [expr {[ivdo::rules::get li_width] / 2.0}]
    rect locali [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Poly contact at x y with its poly and li1 pads, both long in y; returns
# the li1 pad
proc ivdo::draw::poly_pad {x y} {
    set half [expr {[ivdo::rules::get licon] / 2.0}]
    set side [expr {$half + [ivdo::rules::get pc_poly_side]}]
    set end  [expr {$half + [ivdo::rules::get pc_poly_end]}]
    set li   [expr {$half + [ivdo::rules::get li_end]}]
    rect polysilicon [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    rect locali [expr {$x - $half}] [expr {$y - $li}] [expr {$x + $half}] [expr {$y + $li}]
    cut polycont $x $y
    return [list [expr {$x - $half}] [expr {$y - $li}] [expr {$x + $half}] [expr {$y + $li}]]
}

# joins an n gate to the p gate above it; both are poly extents from strip
proc ivdo::draw::gate_column {lower upper} {
    lassign $lower x1 - x2 top
    lassign $upper u1 bottom u2
    if {abs($x1 - $u1) > 1e-9 || abs($x2 - $u2) > 1e-9} {
        error "gate_column: the n gate $lower and p gate $upper are not aligned"
    }
    rect polysilicon $x1 $top $x2 $bottom
}

# Magic type painted over a channel of some flavour; poly over diffusion
# alone makes the standard device
proc ivdo::draw::channel {kind flavour} {
    if {$flavour eq ""} {
        set flavour [expr {$kind eq "p" ? "hvt" : "svt"}]
    }
    switch -- $kind/$flavour {
        n/svt - p/svt { return "" }
        n/lvt         { return nmoslvt }
        p/lvt         { return pmoslvt }
        p/hvt         { return pmoshvt }
    }
    error "strip: no $flavour device of kind $kind"
}

# A diffusion strip: a row of gates and contact columns sharing one diffusion.
# kind is n or p; edge is the diffusion's bottom (n) or top (p) in um.
# items is a list of {contact X NET ?YLO YHI?} and {gate X NAME W L ?VT?}
# in increasing X; two gates side by side are in series on one diffusion.
# VT is the threshold flavour of the kit's device: hvt (the p default), svt
# (the n default) or lvt. Returns a dict with, for every contact column,
# its cut centres, and for every gate its poly extent.
proc ivdo::draw::strip {kind edge items} {
    set enclose [ivdo::rules::get diff_enclose]
    set cut     [ivdo::rules::get licon]
    set past    [ivdo::rules::get diff_past_gate]
    set keepout [ivdo::rules::get poly_to_diff]
    set endcap  [ivdo::rules::get poly_endcap]
    if {$kind eq "n"} {
        set diff ndiffusion; set contact ndiffc
    } elseif {$kind eq "p"} {
        set diff pdiffusion; set contact pdiffc
    } else {
        error "strip: kind must be n or p, not $kind"
    }

    # band of a width measured from the strip's edge
    set band {{w} {
        upvar 1 kind kind edge edge
        if {$kind eq "n"} { return [list $edge [expr {$edge + $w}]] }
        return [list [expr {$edge - $w}] $edge]
    }}

    set count [llength $items]
    set result [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        set type [lindex $item 0]
        if {$i > 0 && [lindex $items $i-1 1] >= [lindex $item 1]} {
            error "strip: items out of order at $item"
        }
        if {$type eq "gate"} {
            lassign $item - x name w l flavour
            set paint [channel $kind $flavour]
            lassign [apply $band $w] y1 y2
            set left  [expr {$x - $l / 2.0}]
            set right [expr {$x + $l / 2.0}]

            # diffusion to each side: to the next gate, or past the end contact
            set reach {}
            foreach step {-1 1} {
                set j [expr {$i + $step}]
                set neighbour [lindex $items $j]

                # a series gate shares the diffusion between the two polys
                if {[lindex $neighbour 0] eq "gate"} {
                    lassign $neighbour - nx - nw nl
                    if {abs($nw - $w) > 1e-9} {
                        error "strip: series gates $name and [lindex $neighbour 2] differ in width"
                    }
                    if {$step * ($nx - $x) - ($l + $nl) / 2.0 < [ivdo::rules::get poly_spacing] - 1e-9} {
                        error "strip: series gates $name and [lindex $neighbour 2] are closer than poly.2"
                    }
                    lappend reach [expr {$nx - $step * $nl / 2.0}]
                    continue
                }
                if {[lindex $neighbour 0] ne "contact"} {
                    error "strip: gate $name needs a contact or a series gate on each side"
                }
                set cx [lindex $neighbour 1]
                set far [expr {$cx + $step * ($cut / 2.0 + $enclose)}]
                set next [lindex $items [expr {$j + $step}]]
                if {[lindex $next 0] eq "gate"} {
                    lassign $next - nx - nw nl
                    set near [expr {$nx - $step * $nl / 2.0}]
                    if {$nw >= $w} {
                        set far $near
                    } else {
                        # the narrower gate's poly runs beside this wider diffusion
                        set far [expr {$x + $step * ($l / 2.0 + $past)}]
                        if {$step * ($near - $far) < $keepout - 1e-9} {
                            error "strip: no room for the step between $name and [lindex $next 2]"
                        }
                    }
                }
                if {$step * ($far - $x) - $l / 2.0 < $past - 1e-9} {
                    error "strip: diffusion past gate $name is under $past"
                }
                lappend reach $far
            }
            rect $diff [lindex $reach 0] $y1 [lindex $reach 1] $y2
            rect polysilicon $left [expr {$y1 - $endcap}] $right [expr {$y2 + $endcap}]
            if {$paint ne ""} {
                rect $paint $left $y1 $right $y2
            }
            dict set result gate $name [list $left [expr {$y1 - $endcap}] $right [expr {$y2 + $endcap}]]
        }
    }

    # contact columns inside the band that every neighbouring gate covers
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "contact"} continue
        lassign $item - x net limit_low limit_high
        set widths {}
        foreach j [list [expr {$i - 1}] [expr {$i + 1}]] {
            set neighbour [lindex $items $j]
            if {[lindex $neighbour 0] eq "gate"} {
                lappend widths [lindex $neighbour 3]
            }
        }
        lassign [apply $band [tcl::mathfunc::min {*}$widths]] low high
        set low  [expr {$low + $enclose}]
        set high [expr {$high - $enclose}]
        if {$limit_low ne ""} {
            set low  [expr {max($low, $limit_low)}]
            set high [expr {min($high, $limit_high)}]
        }
        set fit [expr {int(($high - $low - $cut + 1e-9) / (2 * $cut)) + 1}]
        if {$high - $low < $cut - 1e-9} {
            error "strip: no room for a contact at $net x=$x"
        }
        set span [expr {$cut + ($fit - 1) * 2 * $cut}]
        set start [expr {($low + $high - $span) / 2.0 + $cut / 2.0}]
        set centres {}
        for {set k 0} {$k < $fit} {incr k} {
            set y [ivdo::rules::snap [expr {$start + $k * 2 * $cut}]]
            cut $contact $x $y
            lappend centres $y
        }
        dict set result contact $x [list $net $centres]
    }
    return $result
}
