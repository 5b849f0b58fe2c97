# ==========================================================================
#  row.tcl -- rails, wells, boundary and pins of a row cell
# ==========================================================================

namespace eval ivdo::row {
    # implant hints of the cell being drawn, layer -> rectangles, in place
    # of the full bands; empty for the bands alone
    variable hints {}
}

# hint rectangles {x1 y1 x2 y2 ...} in um for one implant layer, for a
# cell whose devices need a band cut back or grown to the edge; replaces
# that layer's band; an empty list drops every override
proc ivdo::row::hint_rects {layer rects} {
    variable hints
    if {$layer eq ""} {
        set hints {}
        return
    }
    if {$layer ni {HVTP LVTN NSDM PSDM}} {
        error "row: no implant hint layer '$layer'"
    }
    if {[llength $rects] == 0 || [llength $rects] % 4} {
        error "row: $layer rectangles need four values each, not '$rects'"
    }
    foreach value $rects {
        if {![string is double -strict $value]} {
            error "row: $layer rectangle value '$value' is not a number"
        }
    }
    foreach {x1 y1 x2 y2} $rects {
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "row: $layer rectangle $x1 $y1 $x2 $y2 is empty"
        }
    }
    dict set hints $layer $rects
}

# Rails as in sky130_fd_sc_hd: met1 0.48 wide and li1 0.17 wide, centred
# on the cell edges, with an mcon every site.
proc ivdo::row::rails {width} {
    set height [ivdo::rules::get row_height]
    set m1 [ivdo::rules::get rail_m1_half]
    set li [ivdo::rules::get rail_li_half]
    set site [ivdo::rules::get site_width]
    foreach y [list 0 $height] {
        ivdo::draw::rect metal1 0 [expr {$y - $m1}] $width [expr {$y + $m1}]
        ivdo::draw::rect locali 0 [expr {$y - $li}] $width [expr {$y + $li}]
        for {set x [expr {$site / 2.0}]} {$x < $width} {set x [expr {$x + $site}]} {
            ivdo::draw::cut viali $x $y
        }
    }
}

# n-well over the upper part, overhanging both sides as the kit's cells do
proc ivdo::row::wells {width} {
    set height [ivdo::rules::get row_height]
    set over [ivdo::rules::get nwell_overhang]
    set bottom [ivdo::rules::get nwell_bottom]
    ivdo::draw::rect nwell [expr {-$over}] $bottom [expr {$width + $over}] [expr {$height + $over}]
    ivdo::draw::rect pwell 0 0 $width [ivdo::rules::get pwell_top]
}

# implant bands as in the kit's cells, in um: layer x1 y1 x2 y2
proc ivdo::row::implant_bands {width} {
    variable hints
    set rule ivdo::rules::get
    set bands [dict create \
        HVTP [list 0 [$rule hvtp_bottom] $width [$rule row_height]] \
        PSDM [list 0 [$rule psdm_bottom] $width [$rule psdm_top]] \
        NSDM [list 0 [$rule nsdm_bottom] $width [$rule nsdm_top]]]
    return [dict merge $bands $hints]
}

# Abutment box, LEF properties and full-width implant bands. The bands
# match the kit's, so that implants merge with any neighbour in any flip.
proc ivdo::row::boundary {width} {
    set height [ivdo::rules::get row_height]
    set w [ivdo::draw::fmt $width]

    # property values follow 'units microns' like every other coordinate
    property FIXED_BBOX "0 0 $w $height"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    foreach {layer rects} [implant_bands $w] {
        set values {}
        foreach value $rects {
            lappend values [ivdo::draw::fmt $value]
        }
        property MASKHINTS_$layer [join $values]
    }
}

# Magic 8.3.629 saves mask hints set in the session without their values,
# and drops them on reading the .mag back. The saved file is mended with
# the values in its own units, one grid step each at magscale 1 2.
proc ivdo::row::mend_hints {path width} {
    set grid [ivdo::rules::get grid]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach {layer rects} [implant_bands $width] {
        set values {}
        foreach value $rects {
            lappend values [expr {round($value / $grid)}]
        }
        set line "string MASKHINTS_$layer [join $values]"
        if {![regsub -line "^string MASKHINTS_$layer.*\$" $text $line text]} {
            error "mend_hints: no MASKHINTS_$layer line in $path"
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A port label over a box, with its index, class and use.
proc ivdo::row::pin {name index layer x1 y1 x2 y2 class use {shape ""}} {
    ivdo::draw::rect $layer $x1 $y1 $x2 $y2
    box values [ivdo::draw::fmt $x1] [ivdo::draw::fmt $y1] [ivdo::draw::fmt $x2] [ivdo::draw::fmt $y2]
    label $name c $layer

    # port make wants exactly one label under the box: use the label's centre
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    box values [ivdo::draw::fmt $cx] [ivdo::draw::fmt $cy] [ivdo::draw::fmt $cx] [ivdo::draw::fmt $cy]
    port make $index
    port class $class
    port use $use
    if {$shape ne ""} {
        port shape $shape
    }
}

# a plain net label for probes
proc ivdo::row::net_label {name layer x1 y1 x2 y2} {
    ivdo::draw::layer $layer
    box values [ivdo::draw::fmt $x1] [ivdo::draw::fmt $y1] [ivdo::draw::fmt $x2] [ivdo::draw::fmt $y2]
    label $name c $layer
}

# supply pins of every row cell, numbered from first on; returns the last index
proc ivdo::row::supply_pins {width first} {
    set height [ivdo::rules::get row_height]
    set m1     [ivdo::rules::get rail_m1_half]

    # body labels, VPB mirrored from VNB about the row's middle
    set left   [ivdo::rules::get body_label_left]
    set right  [expr {$left + [ivdo::rules::get body_label_width]}]
    set top    [ivdo::rules::get pwell_top]
    set bottom [expr {$top - [ivdo::rules::get body_label_height]}]

    pin VGND $first              metal1 0 [expr {-$m1}] $width $m1 inout ground abutment
    pin VNB  [expr {$first + 1}] pwell $left $bottom $right $top inout ground
    pin VPB  [expr {$first + 2}] nwell $left [expr {$height - $top}] $right [expr {$height - $bottom}] inout power
    pin VPWR [expr {$first + 3}] metal1 0 [expr {$height - $m1}] $width [expr {$height + $m1}] inout power abutment
    return [expr {$first + 3}]
}
