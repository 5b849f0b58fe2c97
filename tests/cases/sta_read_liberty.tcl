# ==========================================================================
#  sta_read_liberty.tcl -- OpenSTA reads one Liberty file alone
# ==========================================================================

read_liberty $env(IVDO_LIBERTY)

# cells read
foreach cell [get_lib_cells */*] {
    puts [list fact cell [get_name $cell]]
}
