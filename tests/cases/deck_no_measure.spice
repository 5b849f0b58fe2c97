* ==========================================================================
*  deck_no_measure.spice -- divider that prints no measure
* ==========================================================================

Vsupply supply 0 1.8
Rtop supply middle 1k
Rbottom middle 0 1k

.control
op
.endc
.end
