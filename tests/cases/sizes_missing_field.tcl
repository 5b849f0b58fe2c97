# ==========================================================================
#  sizes_missing_field.tcl -- a size line without its nf field
# ==========================================================================

#     cell          device  model  w       l     nf
size  ivdo__case    MBAD    nfet   0.42    0.15
