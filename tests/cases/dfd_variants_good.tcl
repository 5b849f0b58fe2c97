# ==========================================================================
#  dfd_variants_good.tcl -- two variants: a size change and an added line
# ==========================================================================

variant wide     ivdo__dfd_or8_1   1.0      {MN nfet 1.00 0.15} {} {MN 1.00}
variant header   ivdo__dfd_or8_1   vdd-0.5  {} {{{^(XMP\s+X\s+DYN\s+)VPWR} {\1XP  }} {+ {XMPH XP KG VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.00 l=0.15}}} {MP under a header}
