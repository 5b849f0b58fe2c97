#!/bin/sh
# ==========================================================================
#  ngspice_measure.sh -- stand-in ngspice that prints a measure at once
# ==========================================================================

# called as: ngspice -b DECK
echo "middle = 0.9"
