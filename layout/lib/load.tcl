# ==========================================================================
#  load.tcl -- sources the layout parts and builds a cell by name
# ==========================================================================

namespace eval ivdo::layout {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

apply {{root} {
    uplevel #0 [list source [file join $root cells kit.tcl]]
    # the size reader sources the rule table
    uplevel #0 [list source [file join $root cells sizes_reader.tcl]]
    foreach part {draw row views} {
        uplevel #0 [list source [file join $root layout lib $part.tcl]]
    }
    foreach generator [lsort [glob -directory [file join $root layout] *_or.tcl]] {
        uplevel #0 [list source $generator]
    }
}} $ivdo::layout::root

# the kit's technology file under PDK_ROOT, or an error naming the path tried
proc ivdo::layout::kit_check {} {
    set kit    [ivdo::kit::name]
    set wanted [file normalize [ivdo::kit::path libs.tech magic $kit.tech]]
    set name   [tech name]
    set loaded [tech filename]
    if {$name ne $kit || [file normalize $loaded] ne $wanted} {
        error "layout: Magic loaded technology '$name' from $loaded, not $kit from $wanted; is PDK_ROOT right?"
    }
}

# Magic settings every generator assumes, after the kit check
proc ivdo::layout::session {} {
    kit_check
    units microns
    drc off
    snap internal
}

# paint one cell from its name and write its views; returns its width in um
proc ivdo::layout::build {cell folder} {
    lassign [ivdo::sizes::name_parts $cell] topology fanin drive
    if {$drive eq "ref"} {
        error "layout: $cell is a published reference form, measured on its schematic and never drawn"
    }
    set generator ::ivdo::${topology}::${topology}_or
    if {[info commands $generator] eq ""} {
        error "layout: topology $topology is not built yet ($cell)"
    }
    ivdo::row::hint_rects {} {}
    cellname delete $cell
    load $cell -silent
    box values 0 0 0 0
    $generator $cell $fanin
    return [ivdo::views::write $cell $folder]
}
