# ==========================================================================
#  build.tcl -- paints every cell and writes mag, GDS and LEF
# ==========================================================================
# Run by Magic in batch mode from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
# IVDO_CELLS lists the cells (default: every cell of the size file) and
# IVDO_BUILD the output folder (default: build).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root cells sizes_lib.tcl]
foreach part {rules draw row} {
    source [file join $root layout lib $part.tcl]
}
source [file join $root layout fd_or.tcl]

set build [expr {[info exists env(IVDO_BUILD)] ? $env(IVDO_BUILD) : [file join $root build]}]
ivdo::sizes::load [file join $root cells sizes.tcl]
set cells [expr {[info exists env(IVDO_CELLS)] ? $env(IVDO_CELLS) : [ivdo::sizes::cells]}]

foreach folder {mag gds lef} {
    file mkdir [file join $build $folder]
}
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
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc listall why]
    drc off
    set count 0
    foreach {why boxes} $errors {
        # Taps are placed by the flow, so a lone cell has no tap in reach.
        if {[string match *LU.2* $why] || [string match *LU.3* $why]} continue
        incr count [llength $boxes]
        puts stderr "build: $cell drc: $why [lrange $boxes 0 3]"
    }
    if {$count > 0} {
        set failed 1
    }
    set here [pwd]
    cd [file join $build mag]
    save $cell
    cd $here
    gds write [file join $build gds $cell.gds]
    lef write [file join $build lef $cell.lef]
    puts "build: $cell width [lindex [property FIXED_BBOX] 2] drc errors $count"
}
if {$failed} {
    puts stderr "build: FAILED"
    exit 1
}
quit -noprompt
