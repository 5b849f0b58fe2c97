# ==========================================================================
#  dfd_variants_sizes.tcl -- a size change short of its length
# ==========================================================================

variant bad      ivdo__dfd_or8_1   1.0      {MN nfet 1.00} {} {MN without a length}
