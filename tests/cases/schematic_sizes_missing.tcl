# ==========================================================================
#  schematic_sizes_missing.tcl -- an OR8 size entry without its keeper
# ==========================================================================

#     cell             device  model    w     l     nf
size  ivdo__fd_or8_1   MPRE    pfet     0.64  0.15  1
size  ivdo__fd_or8_1   MLEG    nfet     0.42  0.15  1
size  ivdo__fd_or8_1   MFOOT   nfet     0.64  0.15  1
size  ivdo__fd_or8_1   MINVN   nfet     0.42  0.15  1
size  ivdo__fd_or8_1   MINVP   pfet     0.84  0.15  1
