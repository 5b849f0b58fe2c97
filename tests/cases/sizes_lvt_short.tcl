# ==========================================================================
#  sizes_lvt_short.tcl -- a pfet_01v8_lvt under its 0.35 um minimum
# ==========================================================================

#     cell          device  model     w     l     nf
size  ivdo__case    MBAD    pfet_lvt  1.00  0.30  1
