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
size  ivdo__ccd_or8_1  MPRE    pfet     0.42  0.15  1
size  ivdo__ccd_or8_1  MLEG    nfet     0.42  0.15  1
size  ivdo__ccd_or8_1  MINVN   nfet     0.42  0.15  1
size  ivdo__ccd_or8_1  MINVP   pfet     0.84  0.15  1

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

# dfd with M5 of 2.00, four fingers of 0.50 where the generator draws two
size  ivdo__dfd_or4_1  MCKP    pfet     0.84  0.15  1
size  ivdo__dfd_or4_1  MCKN    nfet     0.42  0.15  1
size  ivdo__dfd_or4_1  MPRE    pfet     0.42  0.15  1
size  ivdo__dfd_or4_1  MKEEP1  pfet     0.42  0.30  1
size  ivdo__dfd_or4_1  MKEEP2  pfet     0.42  0.30  1
size  ivdo__dfd_or4_1  MKEEP3  pfet     0.42  0.30  1
size  ivdo__dfd_or4_1  MLEG    nfet     0.42  0.15  1
size  ivdo__dfd_or4_1  M2      nfet_lvt 2.00  0.15  1
size  ivdo__dfd_or4_1  M1      nfet     0.42  0.15  1
size  ivdo__dfd_or4_1  M4X     pfet     0.84  0.15  1
size  ivdo__dfd_or4_1  M4      pfet     0.84  0.15  1
size  ivdo__dfd_or4_1  M3      nfet_lvt 6.00  0.15  1
size  ivdo__dfd_or4_1  M3X     nfet     0.42  0.15  1
size  ivdo__dfd_or4_1  MKGR    nfet     0.42  0.15  1
size  ivdo__dfd_or4_1  MP      pfet_svt 0.64  0.15  1
size  ivdo__dfd_or4_1  MN      nfet     0.42  0.15  1
size  ivdo__dfd_or4_1  M5      nfet     2.00  0.15  1

# dfd with M3 given two fingers in the size file
size  ivdo__dfd_or6_1  MCKP    pfet     0.84  0.15  1
size  ivdo__dfd_or6_1  MCKN    nfet     0.42  0.15  1
size  ivdo__dfd_or6_1  MPRE    pfet     0.42  0.15  1
size  ivdo__dfd_or6_1  MKEEP1  pfet     0.42  0.30  1
size  ivdo__dfd_or6_1  MKEEP2  pfet     0.42  0.30  1
size  ivdo__dfd_or6_1  MKEEP3  pfet     0.42  0.30  1
size  ivdo__dfd_or6_1  MLEG    nfet     0.42  0.15  1
size  ivdo__dfd_or6_1  M2      nfet_lvt 2.00  0.15  1
size  ivdo__dfd_or6_1  M1      nfet     0.42  0.15  1
size  ivdo__dfd_or6_1  M4X     pfet     0.84  0.15  1
size  ivdo__dfd_or6_1  M4      pfet     0.84  0.15  1
size  ivdo__dfd_or6_1  M3      nfet_lvt 6.00  0.15  2
size  ivdo__dfd_or6_1  M3X     nfet     0.42  0.15  1
size  ivdo__dfd_or6_1  MKGR    nfet     0.42  0.15  1
size  ivdo__dfd_or6_1  MP      pfet_svt 0.64  0.15  1
size  ivdo__dfd_or6_1  MN      nfet     0.42  0.15  1
size  ivdo__dfd_or6_1  M5      nfet     1.26  0.15  1
