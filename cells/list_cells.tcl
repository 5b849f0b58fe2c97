# ==========================================================================
#  list_cells.tcl -- prints the cells of the size file
# ==========================================================================

source [file join [file dirname [info script]] sizes_reader.tcl]
ivdo::sizes::load [file join [file dirname [info script]] sizes.tcl]
puts [join [ivdo::sizes::cells] " "]
