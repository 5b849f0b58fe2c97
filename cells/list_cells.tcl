# ==========================================================================
#  list_cells.tcl -- prints the cells of the size file
# ==========================================================================
# usage: tclsh cells/list_cells.tcl [-study]
# Without an option the drawn cells, with -study the schematics that only
# a circuit study measures.

# the reader's message alone on an error, with a non-zero exit
source [file join [file dirname [info script]] sizes_reader.tcl]
if {$argv ni {{} -study}} {
    puts stderr "list_cells: unknown option '$argv'"
    exit 1
}
if {[catch {ivdo::sizes::load [file join [file dirname [info script]] sizes.tcl]} result]} {
    puts stderr $result
    exit 1
}
if {$argv eq "-study"} {
    puts [join [ivdo::sizes::studied] " "]
} else {
    puts [join [ivdo::sizes::cells] " "]
}
