# ==========================================================================
#  sizes_garbled.tcl -- a width with a stray letter
# ==========================================================================

#     cell          device  model  w       l     nf
size  ivdo__case    MBAD    nfet   0.4x2   0.15  1
