# ==========================================================================
#  sizes_duplicate.tcl -- one device sized twice
# ==========================================================================

#     cell          device  model  w       l     nf
size  ivdo__case    MBAD    nfet   0.42    0.15  1
size  ivdo__case    MBAD    nfet   0.64    0.15  1
