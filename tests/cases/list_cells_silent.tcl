# ==========================================================================
#  list_cells_silent.tcl -- a cell lister that exits 0 and prints nothing
# ==========================================================================
# Stands in for cells/list_cells.tcl in a copy of the tree.

exit 0
