# ==========================================================================
#  sizes_rerun.tcl -- three sizes for the rerun-by-size cases
# ==========================================================================

#     cell          device  model  w     l     nf
size  ivdo__case    MKEEP   pfet   0.42  0.30  1
size  ivdo__case    MPRE    pfet   0.64  0.25  1
size  ivdo__case    MLEG    nfet   0.42  0.15  1
