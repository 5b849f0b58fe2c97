# ==========================================================================
#  sizes_short_length.tcl -- an nfet one grid step under minimum
# ==========================================================================

#     cell          device  model  w       l      nf
size  ivdo__case    MBAD    nfet   0.42    0.145  1
