# ==========================================================================
#  sizes_keeper_rise.tcl -- a keeper length that grows stronger
# ==========================================================================
# At ss, 100 C the kit's hvt pfet of this width conducts more at 0.35 than
# at 0.30, and far more at 0.40; at tt, 25 C it falls at every step.

#     cell          device  model  w     l     nf
size  ivdo__case    MKEEP   pfet   0.42  0.40  1
