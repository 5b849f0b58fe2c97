# ==========================================================================
#  build.test -- a wrong kit or a garbled size file stops make
# ==========================================================================
# Each case runs make in a copy of the Makefile, cells/ and layout/ under
# build/test/build, so the tree's own build folder is never touched.

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set root  [file dirname $here]
set run   [file join $root build test build]
source [file join $root cells kit.tcl]

# make of the calling make is not passed on
foreach name {MAKEFLAGS MFLAGS MAKELEVEL PDK} {
    unset -nocomplain env($name)
}
set kit_root [ivdo::kit::root]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# fresh copy of the tree named NAME; SIZES replaces cells/sizes.tcl
proc tree {name {sizes ""}} {
    set tree [file join $::run $name]
    file delete -force $tree
    file mkdir $tree
    foreach part {Makefile cells layout} {
        file copy [file join $::root $part] $tree
    }
    if {$sizes ne ""} {
        set handle [open [file join $tree cells sizes.tcl] w]
        puts -nonewline $handle $sizes
        close $handle
    }
    return $tree
}

# make in TREE with extra NAME VALUE pairs in its environment; returns
# exit status and output
proc make_in {tree environment args} {
    if {[auto_execok make] eq ""} {
        error "make not found on PATH"
    }
    set assignments {}
    foreach {name value} $environment {
        lappend assignments $name=$value
    }
    set status 0
    if {[catch {exec env {*}$assignments make -C $tree --no-print-directory {*}$args \
            << "" 2>@1} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error "make: $output"
        }
        set status [lindex $::errorCode 2]
    }
    return [list $status $output]
}

proc gds_files {tree} {
    return [glob -nocomplain -directory [file join $tree build gds] *.gds]
}

# the committed size file with one field changed
proc sizes_with {pattern replacement} {
    set text [slurp [file join $::root cells sizes.tcl]]
    if {[regsub -line $pattern $text $replacement text] != 1} {
        error "sizes.tcl: no single line matches $pattern"
    }
    return $text
}

# control: the copy builds its schematics

test build-copy-schematic {the copied tree writes the OR8 schematic} -body {
    set tree [tree control]
    lassign [make_in $tree {} schematic] status output
    list $status [file exists [file join $tree build cells ivdo__fd_or8_1.spice]]
} -result {0 1}

# kit

test build-kit-empty-folder {PDK_ROOT at an empty folder stops the layout} -body {
    set tree  [tree kit_empty]
    set empty [file join $run kit_empty_root]
    file delete -force $empty
    file mkdir $empty
    lassign [make_in $tree [list PDK_ROOT $empty] layout] status output
    set tried [file join $empty sky130A libs.tech magic sky130A.tech]
    list [expr {$status != 0}] \
        [string match "*not sky130A from $tried; is PDK_ROOT right?*" $output] \
        [gds_files $tree]
} -result {1 1 {}}

test build-kit-goal {make kit finds the kit under PDK_ROOT} -body {
    set tree [tree kit_goal]
    make_in $tree [list PDK_ROOT $kit_root] kit
} -result [list 0 "kit: sky130A under $kit_root"]

test build-kit-goal-empty-folder {make kit at an empty folder stops, naming the path tried} -body {
    set tree  [tree kit_goal_empty]
    set empty [file join $run kit_goal_empty_root]
    file delete -force $empty
    file mkdir $empty
    lassign [make_in $tree [list PDK_ROOT $empty] kit] status output
    list [expr {$status != 0}] \
        [string match "*kit: [file join $empty sky130A libs.tech] not found; is PDK_ROOT right?*" $output]
} -result {1 1}

test build-kit-nokit {PDK naming a kit that is not here stops the layout} -body {
    set tree [tree kit_nokit]
    lassign [make_in $tree [list PDK_ROOT $kit_root PDK nokit] layout] status output
    list [expr {$status != 0}] \
        [string match "*kit: PDK names kit 'nokit', but the cells are made for sky130A*" $output] \
        [gds_files $tree]
} -result {1 1 {}}

# size file

test build-sizes-garbled-all {a keeper length of 0.3x stops make} -body {
    set tree [tree sizes_garbled [sizes_with {^(size\s+ivdo__fd_or8_1\s+MKEEP\s+\S+\s+\S+\s+)0\.30} {\10.3x}]]
    lassign [make_in $tree {}] status output
    list [expr {$status != 0}] \
        [string match "*l '0.3x' is not a positive number*" $output] \
        [file exists [file join $tree build]]
} -result {1 1 0}

test build-sizes-garbled-layout {the same size file stops make layout} -body {
    lassign [make_in [file join $run sizes_garbled] {} layout] status output
    list [expr {$status != 0}] [string match "*l '0.3x' is not a positive number*" $output]
} -result {1 1}

test build-sizes-no-cell {a size file with no size line stops make} -body {
    set tree [tree sizes_empty [slurp [file join $cases sizes_no_cell.tcl]]]
    lassign [make_in $tree {}] status output
    list [expr {$status != 0}] [string match "*sizes: cells/sizes.tcl holds no size.*" $output]
} -result {1 1}

test build-cells-none-listed {a cell lister that prints nothing stops make} -body {
    set tree [tree cells_silent]
    file copy -force [file join $cases list_cells_silent.tcl] [file join $tree cells list_cells.tcl]
    lassign [make_in $tree {}] status output
    list [expr {$status != 0}] [string match "*cells/list_cells.tcl lists no cell*" $output]
} -result {1 1}

test build-sizes-garbled-clean {make clean still runs on a garbled size file} -body {
    lassign [make_in [file join $run sizes_garbled] {} clean] status output
    set status
} -result 0

cleanupTests
