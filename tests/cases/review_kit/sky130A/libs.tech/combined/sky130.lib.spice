* ==========================================================================
*  sky130.lib.spice -- stand-in combined library for review decks
* ==========================================================================
* Only its path is read by the review tests; no run loads it.

.lib tt
.endl tt
