# ==========================================================================
#  list_cells.tcl -- prints the cells of the size file
# ==========================================================================

# the reader's message alone on an error, with a non-zero exit
source [file join [file dirname [info script]] sizes_reader.tcl]
if {[catch {ivdo::sizes::load [file join [file dirname [info script]] sizes.tcl]} result]} {
    puts stderr $result
    exit 1
}
puts [join [ivdo::sizes::cells] " "]
