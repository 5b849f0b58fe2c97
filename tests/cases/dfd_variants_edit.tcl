# ==========================================================================
#  dfd_variants_edit.tcl -- an edit with no replacement
# ==========================================================================

variant bad      ivdo__dfd_or8_1   1.0      {} {{^XMN }} {edit of one word}
