# ==========================================================================
#  kit.tcl -- the kit the cells are made for, found under PDK_ROOT
# ==========================================================================

namespace eval ivdo::kit {
    variable name sky130A
}

# PDK_ROOT, or /opt/pdk where it is unset
proc ivdo::kit::root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# the kit's name; PDK, where set, must name the same kit
proc ivdo::kit::name {} {
    variable name
    if {[info exists ::env(PDK)] && $::env(PDK) ne "" && $::env(PDK) ne $name} {
        error "kit: PDK names kit '$::env(PDK)', but the cells are made for $name"
    }
    return $name
}

# a file of the kit, as a path under PDK_ROOT
proc ivdo::kit::path {args} {
    return [file join [root] [name] {*}$args]
}
