# ==========================================================================
#  sizes.tcl -- device sizes of every Ivdo cell
# ==========================================================================
# Widths and lengths in um. The legs entry MLEG sizes every input leg
# (MLEG0 to MLEGn-1). The schematic writer, the layout generators and the
# model-bin test all read this file and nothing else for a size.

#     cell             device  model    w     l     nf
size  ivdo__fd_or8_1   MPRE    pfet     0.64  0.15  1
size  ivdo__fd_or8_1   MKEEP   pfet     0.42  0.30  1
size  ivdo__fd_or8_1   MLEG    nfet     0.42  0.15  1
size  ivdo__fd_or8_1   MFOOT   nfet     0.64  0.15  1
size  ivdo__fd_or8_1   MINVN   nfet     0.42  0.15  1
size  ivdo__fd_or8_1   MINVP   pfet     0.84  0.15  1
