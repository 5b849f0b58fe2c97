* ==========================================================================
*  deck_unknown_subcircuit.spice -- instance of a subcircuit never defined
* ==========================================================================

Vsupply supply 0 1.8
Rtop supply middle 1k
X1 middle 0 nosuchcell

.control
op
echo "middle = $&v(middle)"
.endc
.end
