# ==========================================================================
#  sizes_ref_unmarked.tcl -- a reference form without its study mark
# ==========================================================================

#     cell               device  model     w     l     nf
size  ivdo__dfd_or8_ref  MP      pfet      2.00  0.15  1
