# ==========================================================================
#  sizes_study_unknown.tcl -- a study mark on a cell with no size
# ==========================================================================

#     cell               device  model     w     l     nf
size  ivdo__fd_or8_1     MPRE    pfet      0.64  0.15  1
study ivdo__dfd_or8_1    library form
