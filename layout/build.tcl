# ==========================================================================
#  build.tcl -- paints every cell and writes mag, GDS and LEF
# ==========================================================================
# Run by Magic in batch mode from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
# IVDO_CELLS lists the cells (default: every cell of the size file) and
# IVDO_BUILD the output folder (default: build).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells sizes_reader.tcl]
foreach part {rules draw row views} {
    source [file join $root layout lib $part.tcl]
}
source [file join $root layout fd_or.tcl]

set build [expr {[info exists env(IVDO_BUILD)] ? $env(IVDO_BUILD) : [file join $root build]}]
ivdo::sizes::load [file join $root cells sizes.tcl]
set cells [expr {[info exists env(IVDO_CELLS)] ? $env(IVDO_CELLS) : [ivdo::sizes::cells]}]

units microns
drc off
snap internal

set failed 0
foreach cell $cells {
    if {![regexp {^ivdo__(fd|dfd|ccd)_or(\d+)_\d+$} $cell -> topology fanin]} {
        puts stderr "build: no generator for $cell"
        set failed 1
        continue
    }
    if {[info commands ::ivdo::${topology}::${topology}_or] eq ""} {
        puts stderr "build: topology $topology is not built yet ($cell)"
        set failed 1
        continue
    }
    cellname delete $cell
    load $cell -silent
    box values 0 0 0 0
    if {[catch {ivdo::${topology}::${topology}_or $cell $fanin} message]} {
        puts stderr "build: $cell: $message"
        set failed 1
        continue
    }
    set width [ivdo::views::write $cell $build]
    puts "build: $cell width $width um"
}
if {$failed} {
    puts stderr "build: FAILED"
    exit 1
}
quit -noprompt
