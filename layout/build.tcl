# ==========================================================================
#  build.tcl -- paints every cell and writes mag, GDS and LEF
# ==========================================================================
# Run by Magic in batch mode from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
# IVDO_CELLS lists the cells (default: every cell of the size file) and
# IVDO_BUILD the output folder (default: build). A technology that is not
# the kit's sky130A from PDK_ROOT stops the build before anything is painted.

source [file join [file dirname [file normalize [info script]]] lib load.tcl]

# kit, folder, size file and cell list
if {[catch {
    ivdo::layout::session
    set build [expr {[info exists env(IVDO_BUILD)] ? $env(IVDO_BUILD) : [file join $ivdo::layout::root build]}]
    ivdo::sizes::load [file join $ivdo::layout::root cells sizes.tcl]
    set cells [expr {[info exists env(IVDO_CELLS)] ? $env(IVDO_CELLS) : [ivdo::sizes::cells]}]
} result]} {
    puts stderr "build: $result"
    puts stderr "build: FAILED"
    exit 1
}

set failed 0
foreach cell $cells {
    if {[catch {ivdo::layout::build $cell $build} result]} {
        puts stderr "build: $cell: $result"
        set failed 1
        continue
    }
    puts "build: $cell width $result um"
}
if {$failed} {
    puts stderr "build: FAILED"
    exit 1
}
quit -noprompt
