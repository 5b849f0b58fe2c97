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

# Diode-footed OR8 (plan section 3.2), paper's device names. The reference
# form keeps the paper's minimum sizes but for MP, which the paper sizes
# for delay; its VREF inverter is M4 and M3.
size  ivdo__dfd_or8_ref  MCKP    pfet     0.84  0.15  1
size  ivdo__dfd_or8_ref  MCKN    nfet     0.42  0.15  1
size  ivdo__dfd_or8_ref  MPRE    pfet     0.42  0.15  1
size  ivdo__dfd_or8_ref  MLEG    nfet     0.42  0.15  1
size  ivdo__dfd_or8_ref  M2      nfet     1.00  0.15  1
size  ivdo__dfd_or8_ref  M1      nfet     0.42  0.15  1
size  ivdo__dfd_or8_ref  M4      pfet     0.42  0.15  1
size  ivdo__dfd_or8_ref  M3      nfet     0.84  0.15  1
size  ivdo__dfd_or8_ref  MP      pfet     2.00  0.15  1
size  ivdo__dfd_or8_ref  MN      nfet     0.42  0.15  1
size  ivdo__dfd_or8_ref  M5      nfet     0.42  0.15  1

# Library form, as the dfd circuit study chose it (Ivdo circuit study,
# section 2.2): the VREF NOR is M4X, M4, M3 and M3X, MKGR restores KG in
# precharge, and the DYN keeper is MKEEP1 to MKEEP3 in series, all on X.
# M2 and M3 are nfet_01v8_lvt and MP is pfet_01v8, where the study shows
# the gain.
size  ivdo__dfd_or8_1    MCKP    pfet     0.84  0.15  1
size  ivdo__dfd_or8_1    MCKN    nfet     0.42  0.15  1
size  ivdo__dfd_or8_1    MPRE    pfet     0.42  0.15  1
size  ivdo__dfd_or8_1    MKEEP1  pfet     0.42  0.30  1
size  ivdo__dfd_or8_1    MKEEP2  pfet     0.42  0.30  1
size  ivdo__dfd_or8_1    MKEEP3  pfet     0.42  0.30  1
size  ivdo__dfd_or8_1    MLEG    nfet     0.42  0.15  1
size  ivdo__dfd_or8_1    M2      nfet_lvt 2.00  0.15  1
size  ivdo__dfd_or8_1    M1      nfet     0.42  0.15  1
size  ivdo__dfd_or8_1    M4X     pfet     0.84  0.15  1
size  ivdo__dfd_or8_1    M4      pfet     0.84  0.15  1
size  ivdo__dfd_or8_1    M3      nfet_lvt 6.00  0.15  1
size  ivdo__dfd_or8_1    M3X     nfet     0.42  0.15  1
size  ivdo__dfd_or8_1    MKGR    nfet     0.42  0.15  1
size  ivdo__dfd_or8_1    MP      pfet_svt 0.64  0.15  1
size  ivdo__dfd_or8_1    MN      nfet     0.42  0.15  1
size  ivdo__dfd_or8_1    M5      nfet     1.26  0.15  1

# circuit-study schematic, not drawn
study ivdo__dfd_or8_ref  reference form of the dfd circuit study, never drawn
