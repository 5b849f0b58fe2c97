# ==========================================================================
#  kit.tcl -- the kit the cells are made for, found under PDK_ROOT
# ==========================================================================

namespace eval ivdo::kit {
    variable name sky130A
}

# PDK_ROOT from the environment. The Makefile alone holds its default, so
# an unset or empty PDK_ROOT is an error here.
proc ivdo::kit::root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "kit: PDK_ROOT is not set; make sets it"
    }
    return $::env(PDK_ROOT)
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
