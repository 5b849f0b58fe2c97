# ==========================================================================
#  sizes_study.tcl -- one drawn cell and two study schematics
# ==========================================================================

#     cell               device  model     w     l     nf
size  ivdo__fd_or8_1     MPRE    pfet      0.64  0.15  1
size  ivdo__dfd_or8_1    MP      pfet_svt  0.64  0.15  1
size  ivdo__dfd_or8_ref  MP      pfet      2.00  0.15  1
study ivdo__dfd_or8_ref  reference form
study ivdo__dfd_or8_1    library form, not drawn yet
