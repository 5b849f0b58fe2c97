* ==========================================================================
*  deck_measure.spice -- divider that prints one measure
* ==========================================================================

Vsupply supply 0 1.8
Rtop supply middle 1k
Rbottom middle 0 1k

.control
op
echo "middle = $&v(middle)"
.endc
.end
