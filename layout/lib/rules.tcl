# ==========================================================================
#  rules.tcl -- SKY130 rule values used by the generators
# ==========================================================================
# All values in um, from the kit's periphery rules.

namespace eval ivdo::rules {
    variable value [dict create \
        row_height      2.72 \
        site_width      0.46 \
        rail_m1_half    0.24 \
        rail_li_half    0.085 \
        nwell_bottom    1.305 \
        nwell_overhang  0.19 \
        contact         0.17 \
        diff_enclose    0.06 \
        diff_spacing    0.27 \
        poly_endcap     0.13 \
        poly_to_diff    0.075 \
        poly_spacing    0.21 \
        diff_past_gate  0.25 \
        gate_to_contact 0.055 \
        pc_to_diff      0.19 \
        pc_poly_side    0.05 \
        pc_poly_end     0.08 \
        li_width        0.17 \
        li_spacing      0.17 \
        li_end          0.08 \
        m1_width        0.14 \
        m1_spacing      0.14 \
        m1_end          0.06 \
        m1_side         0.03 \
        grid            0.005 \
    ]
}

proc ivdo::rules::get {name} {
    variable value
    return [dict get $value $name]
}

# snap to the 5 nm grid
proc ivdo::rules::snap {x} {
    return [expr {round($x / 0.005) * 0.005}]
}
