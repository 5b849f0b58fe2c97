# ==========================================================================
#  sizes_nf_zero.tcl -- a device with no fingers
# ==========================================================================

#     cell          device  model  w       l     nf
size  ivdo__case    MBAD    nfet   0.42    0.15  0
