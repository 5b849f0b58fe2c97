# ==========================================================================
#  rules.tcl -- SKY130 rule values and the Ivdo row plan
# ==========================================================================
# Values in um. The third column names the source: a periphery rule of the
# SKY130 design rules, unithd or sc_hd for the kit's site and cells, or
# ivdo for a choice of this library, whose reason stands above it.

namespace eval ivdo::rules {
    variable value [dict create]
    variable origin [dict create]

    # ----------------------------------------------------------------------
    #  kit rules
    # ----------------------------------------------------------------------
    #   name              value    rule
    variable kit {
        grid              0.005    x.1b
        licon             0.17     licon.1
        diff_enclose      0.06     licon.5c
        gate_to_contact   0.055    licon.11
        pc_poly_side      0.05     licon.8
        pc_poly_end       0.08     licon.8a
        pc_to_pdiff       0.235    licon.9+psdm.5a
        diff_spacing      0.27     difftap.3
        poly_spacing      0.21     poly.2
        poly_to_diff      0.075    poly.4
        diff_past_gate    0.25     poly.7
        poly_endcap       0.13     poly.8
        li_width          0.17     li.1
        li_spacing        0.17     li.3
        li_end            0.08     li.5
        mcon              0.17     ct.1
        m1_spacing        0.14     m1.2
        m1_side           0.03     m1.4
        m1_end            0.06     m1.5
    }

    # ----------------------------------------------------------------------
    #  kit site and cells
    # ----------------------------------------------------------------------
    #   name              value    source
    variable cells {
        row_height        2.72     unithd
        site_width        0.46     unithd
        rail_m1_half      0.24     sc_hd
        rail_li_half      0.085    sc_hd
        nwell_bottom      1.305    sc_hd
        nwell_overhang    0.19     sc_hd
        hvtp_bottom       1.25     sc_hd
        psdm_bottom       1.355    sc_hd
        psdm_top          2.91     sc_hd
        nsdm_bottom      -0.19     sc_hd
        nsdm_top          1.015    sc_hd
    }

    # ----------------------------------------------------------------------
    #  row plan
    # ----------------------------------------------------------------------
    # The diffusion band edges are those of the first fd_or8. Every bus,
    # pad row and contact limit of the generators is placed from them.
    #
    # gate_pitch, gate to contact column, puts one input leg on each 0.46
    # site. licon.11 alone needs 0.215 at L 0.15; the generators check it.
    #
    # The VNB and VPB ports are labelled on small boxes of pwell and nwell,
    # 0.17 wide like the kit's VNB label; pwell_top bounds the pwell band.
    #   name              value    source
    variable plan {
        ndiff_bottom      0.30     ivdo
        pdiff_top         2.43     ivdo
        gate_pitch        0.23     ivdo
        pwell_top         0.34     ivdo
        body_label_left   0.145    ivdo
        body_label_width  0.17     ivdo
        body_label_height 0.09     ivdo
    }

    # a procedure body, so that the loop names never reach a global
    apply {{} {
        variable kit
        variable cells
        variable plan
        variable value
        variable origin
        foreach table [list $kit $cells $plan] {
            foreach {name number from} $table {
                if {[dict exists $value $name]} {
                    error "rules: $name is given twice"
                }
                dict set value $name $number
                dict set origin $name $from
            }
        }
    } ::ivdo::rules}
}

proc ivdo::rules::get {name} {
    variable value
    if {![dict exists $value $name]} {
        error "rules: no rule named $name"
    }
    return [dict get $value $name]
}

# rule name or source of a value
proc ivdo::rules::origin {name} {
    variable origin
    if {![dict exists $origin $name]} {
        error "rules: no rule named $name"
    }
    return [dict get $origin $name]
}

# nearest grid point
proc ivdo::rules::snap {x} {
    set grid [get grid]
    return [expr {round($x / $grid) * $grid}]
}

# grid point at or above x
proc ivdo::rules::snap_up {x} {
    set grid [get grid]
    return [expr {ceil($x / $grid - 1e-6) * $grid}]
}
