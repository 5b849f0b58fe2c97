# ==========================================================================
#  sizes_past_limit.tcl -- a pfet size the ss hot models reject
# ==========================================================================
# The kit's hvt pfet bin for this width and length fails the BSIM4 parameter
# check at ss, 100 C.

#     cell          device  model  w     l     nf
size  ivdo__case    MBAD    pfet   0.42  0.50  1
