# ==========================================================================
#  sizes_study_twice.tcl -- a cell marked study twice
# ==========================================================================

#     cell               device  model     w     l     nf
size  ivdo__dfd_or8_1    MP      pfet_svt  0.64  0.15  1
study ivdo__dfd_or8_1    library form
study ivdo__dfd_or8_1    library form again
