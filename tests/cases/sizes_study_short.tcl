# ==========================================================================
#  sizes_study_short.tcl -- a study mark without its reason
# ==========================================================================

#     cell               device  model     w     l     nf
size  ivdo__dfd_or8_1    MP      pfet_svt  0.64  0.15  1
study ivdo__dfd_or8_1
