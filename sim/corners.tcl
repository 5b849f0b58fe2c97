# ==========================================================================
#  corners.tcl -- process, supply and temperature corners
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] .. cells kit.tcl]

namespace eval ivdo::corners {
    # ff_100C_1v95 is the added corner: the plan review found no fast-hot one.

    #   name           process  vdd    temp
    variable table {
        tt_025C_1v80   tt       1.80    25
        ss_100C_1v60   ss       1.60   100
        ff_n40C_1v95   ff       1.95   -40
        sf_025C_1v80   sf       1.80    25
        fs_025C_1v80   fs       1.80    25
        tt_110C_1v80   tt       1.80   110
        ff_100C_1v95   ff       1.95   100
    }
}

# corner names in table order
proc ivdo::corners::names {} {
    variable table
    set names {}
    foreach {name process vdd temp} $table {
        lappend names $name
    }
    return $names
}

# one corner as a dict: process vdd temp
proc ivdo::corners::get {name} {
    variable table
    foreach {known process vdd temp} $table {
        if {$known eq $name} {
            return [dict create process $process vdd $vdd temp $temp]
        }
    }
    error "corners: unknown corner '$name' (known: [names])"
}

# one field of a corner
proc ivdo::corners::field {name field} {
    set corner [get $name]
    if {![dict exists $corner $field]} {
        error "corners: unknown field '$field' (known: [dict keys $corner])"
    }
    return [dict get $corner $field]
}

# combined model library of the kit; the process name is its section
proc ivdo::corners::library {} {
    set path [ivdo::kit::path libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "corners: model library $path not found"
    }
    return $path
}

# model, temperature and supply lines of a deck at one corner; the supply
# is the parameter vdd
proc ivdo::corners::deck_lines {name} {
    set corner [get $name]
    return [list \
        ".lib [library] [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"]
}
