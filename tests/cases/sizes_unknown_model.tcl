# ==========================================================================
#  sizes_unknown_model.tcl -- a model kind the size reader does not know
# ==========================================================================

#     cell          device  model  w       l     nf
size  ivdo__case    MBAD    nofet  0.42    0.15  1
