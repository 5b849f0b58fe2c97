# ==========================================================================
#  dfd_variants_twice.tcl -- one name given to two variants
# ==========================================================================

variant same     ivdo__dfd_or8_1   1.0      {} {} {first}
variant same     ivdo__dfd_or8_1   0.9      {} {} {second}
