# ==========================================================================
#  sizes_reader.tcl -- reads and checks the device size file
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] .. layout lib rules.tcl]

namespace eval ivdo::sizes {
    # The minimum is the shortest lmin over the model's bins in the kit.

    #   kind      model                          minimum l (um)
    variable models {
        nfet      sky130_fd_pr__nfet_01v8        0.15
        pfet      sky130_fd_pr__pfet_01v8_hvt    0.15
        nfet_lvt  sky130_fd_pr__nfet_01v8_lvt    0.15
        pfet_svt  sky130_fd_pr__pfet_01v8        0.15
        pfet_lvt  sky130_fd_pr__pfet_01v8_lvt    0.35
    }
    variable table [dict create]

    # cells of the circuit studies, schematics only: name -> why
    variable study [dict create]
}

# kinds in table order
proc ivdo::sizes::kinds {} {
    variable models
    set kinds {}
    foreach {kind model minimum} $models {
        lappend kinds $kind
    }
    return $kinds
}

# kit model and minimum length of a kind, as a dict
proc ivdo::sizes::kind {kind} {
    variable models
    foreach {known model minimum} $models {
        if {$known eq $kind} {
            return [dict create model $model minimum $minimum]
        }
    }
    error "sizes: unknown model '$kind' (known: [kinds])"
}

# minimum length of a kit model
proc ivdo::sizes::minimum {model} {
    variable models
    set known {}
    foreach {kind name minimum} $models {
        if {$name eq $model} {
            return $minimum
        }
        lappend known $name
    }
    error "sizes: no minimum length for model '$model' (known: $known)"
}

# Load a size file; any malformed line is an error naming the file and
# line. A line 'study CELL why' marks a cell whose schematic a circuit
# study measures and which is not drawn.
proc ivdo::sizes::load {path} {
    variable table
    variable study
    if {![file readable $path]} {
        error "sizes: cannot read $path"
    }
    set table [dict create]
    set study [dict create]
    set marks {}
    set number 0
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {![catch {llength $text} count] && [lindex $text 0] eq "study"} {
            if {$count < 3} {
                error "sizes: $path:$number: expected 'study cell why', got '$text'"
            }
            lappend marks [list [lindex $text 1] [lrange $text 2 end] "$path:$number"]
            continue
        }
        if {[catch {llength $text} count] || $count != 7 || [lindex $text 0] ne "size"} {
            error "sizes: $path:$number: expected 'size cell device model w l nf', got '$text'"
        }
        lassign $text - cell device kind w l nf
        add $cell $device $kind $w $l $nf "$path:$number"
    }
    if {[dict size $table] == 0} {
        error "sizes: $path holds no size"
    }
    foreach mark $marks {
        lassign $mark cell why where
        if {![dict exists $table $cell]} {
            error "sizes: $where: study cell $cell has no size"
        }
        if {[dict exists $study $cell]} {
            error "sizes: $where: $cell is marked study twice"
        }
        dict set study $cell [join $why]
    }
    # a reference form is a study subject and never drawn
    foreach cell [dict keys $table] {
        if {[string match *_ref $cell] && ![dict exists $study $cell]} {
            error "sizes: $path: $cell is a reference form but not marked study"
        }
    }
    return $table
}

# one entry, checked
proc ivdo::sizes::add {cell device kind w l nf where} {
    variable table
    if {$kind ni [kinds]} {
        error "sizes: $where: unknown model '$kind' (known: [kinds])"
    }
    set kit  [kind $kind]
    set grid [ivdo::rules::get grid]
    foreach {name value} [list w $w l $l] {
        if {![string is double -strict $value] || $value <= 0} {
            error "sizes: $where: $name '$value' is not a positive number"
        }
        # Sizes sit on the 5 nm manufacturing grid.
        set steps [expr {$value / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "sizes: $where: $name $value is off the $grid um grid"
        }
    }
    set minimum [dict get $kit minimum]
    if {round($l / $grid) < round($minimum / $grid)} {
        error "sizes: $where: l $l is shorter than the $minimum um minimum of $kind"
    }
    if {![string is integer -strict $nf] || $nf < 1} {
        error "sizes: $where: nf '$nf' is not a positive integer"
    }
    if {[dict exists $table $cell $device]} {
        error "sizes: $where: $cell $device is sized twice"
    }
    dict set table $cell $device [dict create \
        kind $kind model [dict get $kit model] w $w l $l nf $nf]
}

# another kind and size for a device already sized, its fingers kept
proc ivdo::sizes::resize {cell device kind w l where} {
    variable table
    set nf [dict get [get $cell $device] nf]
    set kept [dict get $table $cell $device]
    dict unset table $cell $device
    if {[catch {add $cell $device $kind $w $l $nf $where} message options]} {
        dict set table $cell $device $kept
        return -options $options $message
    }
}

# size of one device as a dict: kind model w l nf
proc ivdo::sizes::get {cell device} {
    variable table
    if {![dict exists $table $cell $device]} {
        error "sizes: no size for $cell $device"
    }
    return [dict get $table $cell $device]
}

# topology, fan-in and drive of a cell name such as ivdo__fd_or8_1; the
# drive of a published reference form is ref
proc ivdo::sizes::name_parts {cell} {
    if {![regexp {^ivdo__(fd|dfd|ccd)_or(\d+)_(\d+|ref)$} $cell -> topology fanin drive]} {
        error "sizes: $cell is not a cell name of the form ivdo__TOPOLOGY_orN_D or ivdo__TOPOLOGY_orN_ref"
    }
    return [list $topology $fanin $drive]
}

# cells that are drawn
proc ivdo::sizes::cells {} {
    variable table
    variable study
    set cells {}
    foreach cell [dict keys $table] {
        if {![dict exists $study $cell]} {
            lappend cells $cell
        }
    }
    return $cells
}

# schematics of the circuit studies
proc ivdo::sizes::studied {} {
    variable study
    return [dict keys $study]
}

# every cell with a schematic: drawn and studied
proc ivdo::sizes::schematics {} {
    variable table
    return [dict keys $table]
}

# distinct model, w, l triples over the whole file
proc ivdo::sizes::distinct {} {
    variable table
    set seen [dict create]
    dict for {cell devices} $table {
        dict for {device entry} $devices {
            dict with entry {
                dict set seen [list $model $w $l] [list $cell $device]
            }
        }
    }
    return $seen
}
