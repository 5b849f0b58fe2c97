* ==========================================================================
*  deck_missing_section.spice -- asks a library for an absent section
* ==========================================================================
* The test puts the library's full path in place of @LIBRARY@.

.lib @LIBRARY@ ss
Vsupply supply 0 1.8
Rtop supply middle {load}
Rbottom middle 0 1k

.control
op
echo "middle = $&v(middle)"
.endc
.end
