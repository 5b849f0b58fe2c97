# ==========================================================================
#  generator_sizes.tcl -- sizes for the schematic and layout cases
# ==========================================================================

#     cell             device  model    w     l     nf
size  ivdo__fd_or16_1  MPRE    pfet     0.64  0.15  1
size  ivdo__fd_or16_1  MKEEP   pfet     0.42  0.30  1
size  ivdo__fd_or16_1  MLEG    nfet     0.42  0.15  1
size  ivdo__fd_or16_1  MFOOT   nfet     0.64  0.15  1
size  ivdo__fd_or16_1  MINVN   nfet     0.42  0.15  1
size  ivdo__fd_or16_1  MINVP   pfet     0.84  0.15  1

# topology not built yet
size  ivdo__dfd_or8_1  MPRE    pfet     0.42  0.15  1
size  ivdo__dfd_or8_1  MLEG    nfet     0.42  0.15  1
size  ivdo__dfd_or8_1  MINVN   nfet     0.42  0.15  1
size  ivdo__dfd_or8_1  MINVP   pfet     0.84  0.15  1

# two fingers on the inverter pfet
size  ivdo__fd_or4_1   MPRE    pfet     0.64  0.15  1
size  ivdo__fd_or4_1   MKEEP   pfet     0.42  0.30  1
size  ivdo__fd_or4_1   MLEG    nfet     0.42  0.15  1
size  ivdo__fd_or4_1   MFOOT   nfet     0.64  0.15  1
size  ivdo__fd_or4_1   MINVN   nfet     0.42  0.15  1
size  ivdo__fd_or4_1   MINVP   pfet     0.84  0.15  2

# odd fan-in
size  ivdo__fd_or7_1   MPRE    pfet     0.64  0.15  1
size  ivdo__fd_or7_1   MKEEP   pfet     0.42  0.30  1
size  ivdo__fd_or7_1   MLEG    nfet     0.42  0.15  1
size  ivdo__fd_or7_1   MFOOT   nfet     0.64  0.15  1
size  ivdo__fd_or7_1   MINVN   nfet     0.42  0.15  1
size  ivdo__fd_or7_1   MINVP   pfet     0.84  0.15  1

# keeper as wide as the inverter pfet
size  ivdo__fd_or6_1   MPRE    pfet     0.64  0.15  1
size  ivdo__fd_or6_1   MKEEP   pfet     0.84  0.30  1
size  ivdo__fd_or6_1   MLEG    nfet     0.42  0.15  1
size  ivdo__fd_or6_1   MFOOT   nfet     0.64  0.15  1
size  ivdo__fd_or6_1   MINVN   nfet     0.42  0.15  1
size  ivdo__fd_or6_1   MINVP   pfet     0.84  0.15  1

# inverter pfet so wide that the X bridge passes under the keeper pad
size  ivdo__fd_or10_1  MPRE    pfet     0.64  0.15  1
size  ivdo__fd_or10_1  MKEEP   pfet     0.42  0.30  1
size  ivdo__fd_or10_1  MLEG    nfet     0.42  0.15  1
size  ivdo__fd_or10_1  MFOOT   nfet     0.64  0.15  1
size  ivdo__fd_or10_1  MINVN   nfet     0.42  0.15  1
size  ivdo__fd_or10_1  MINVP   pfet     1.00  0.15  1
