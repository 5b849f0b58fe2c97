* ==========================================================================
*  library_one_section.spice -- model library holding only section tt
* ==========================================================================

.lib tt
.param load = 1k
.endl tt
